* ------------------------------------------------------------------------------------------
* zcd.spice  gated zero-crossing detector, both B sides
* ------------------------------------------------------------------------------------------
.subckt zcd LX_P LX_N ZENP ZENN ZCP ZCN VDD VSS IB
* shared bias diode, 1/1 um at the 10 nA sunk at IB: the only current while both sides are off
XREF IB IB VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XP LX_P ZENP ZCP VDD VSS IB zcd_cmp
XN LX_N ZENN ZCN VDD VSS IB zcd_cmp
.ends zcd
