* zcd: gated zero-crossing detector for the B phase, both sides (architecture, sections 4
* and 5, step 3; design review, DR-3).
* ZCP = 1 while LX_P > 0 and ZENP high; 0 while ZENP low (ZCN likewise). The shared bias
* diode (1/1 um LV PMOS, the 10 nA sunk at IB) is the only current while both are off.
* Ports: LX_P, LX_N inductor nodes (-0.8 to 3.6 V)
*        ZENP, ZENN VDD logic in, high while that side's B switch is closed
*        ZCP, ZCN   VDD logic out
*        VDD, VSS supply and ground;  IB bias: the bias block sinks 10 nA
.subckt zcd LX_P LX_N ZENP ZENN ZCP ZCN VDD VSS IB
XREF IB IB VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XP LX_P ZENP ZCP VDD VSS IB zcd_cmp
XN LX_N ZENN ZCN VDD VSS IB zcd_cmp
.ends zcd
