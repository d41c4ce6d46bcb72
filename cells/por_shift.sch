v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por_shift: VDD-good from the V_DDA domain down to VDD, as the sequencer's reset.
POR_N is low while OK is low and rises once OKB has fallen. OK and OKB only drive gates,
so no current flows from V_DDA into VDD. The latch draws no static current and holds
both its nodes at all times, so no node floats while VDD ramps, with or without V_DDA.
Ports: OK, OKB  vddok's outputs (V_DDA domain)
       POR_N    VDD-domain reset, low while VDD is not good
       VDD control supply; VSS ground} 0 -190 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_OK lab=OK}
C {ipin.sym} 0 80 0 0 {name=p_OKB lab=OKB}
C {opin.sym} 0 120 0 0 {name=p_POR_N lab=POR_N}
C {iopin.sym} 0 160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p_VSS lab=VSS}
T {set and reset: HV NMOS, as OK and OKB swing to V_DDA; their drains see VDD alone.
1 um / 0.45 um sinks some ten times what the latch's PMOS source at VDD 0.9 V, so
either one holds its node low against the latch} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 200 0 0 {name=SX
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=0.45u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 170 600 130 {lab=X}
C {lab_pin.sym} 600 130 0 1 {name=l1 lab=X}
N 600 230 600 270 {lab=VSS}
C {lab_pin.sym} 600 270 0 1 {name=l2 lab=VSS}
N 560 200 520 200 {lab=OKB}
C {lab_pin.sym} 520 200 0 0 {name=l3 lab=OKB}
N 600 200 700 200 {lab=VSS}
C {lab_pin.sym} 700 200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=SXB
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=0.45u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 170 920 130 {lab=XB}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=XB}
N 920 230 920 270 {lab=VSS}
C {lab_pin.sym} 920 270 0 1 {name=l6 lab=VSS}
N 880 200 840 200 {lab=OK}
C {lab_pin.sym} 840 200 0 0 {name=l7 lab=OK}
N 920 200 1020 200 {lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l8 lab=VSS}
T {latch: long, narrow LV devices, so set and reset win with margin. A full latch, not
a PMOS pair alone: with V_DDA absent (OK and OKB both low) its low node would float.
X pulls down harder (NX 0.3 um) and XB up harder (PXB 0.6 um) than their opposites} 500 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 540 0 0 {name=PX
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 510 600 470 {lab=VDD}
C {lab_pin.sym} 600 470 0 1 {name=l9 lab=VDD}
N 600 570 600 610 {lab=X}
C {lab_pin.sym} 600 610 0 1 {name=l10 lab=X}
N 560 540 520 540 {lab=XB}
C {lab_pin.sym} 520 540 0 0 {name=l11 lab=XB}
N 600 540 700 540 {lab=VDD}
C {lab_pin.sym} 700 540 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=PXB
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=1u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 510 920 470 {lab=VDD}
C {lab_pin.sym} 920 470 0 1 {name=l13 lab=VDD}
N 920 570 920 610 {lab=XB}
C {lab_pin.sym} 920 610 0 1 {name=l14 lab=XB}
N 880 540 840 540 {lab=X}
C {lab_pin.sym} 840 540 0 0 {name=l15 lab=X}
N 920 540 1020 540 {lab=VDD}
C {lab_pin.sym} 1020 540 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 740 0 0 {name=NX
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 710 600 670 {lab=X}
C {lab_pin.sym} 600 670 0 1 {name=l17 lab=X}
N 600 770 600 810 {lab=VSS}
C {lab_pin.sym} 600 810 0 1 {name=l18 lab=VSS}
N 560 740 520 740 {lab=XB}
C {lab_pin.sym} 520 740 0 0 {name=l19 lab=XB}
N 600 740 700 740 {lab=VSS}
C {lab_pin.sym} 700 740 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 740 0 0 {name=NXB
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=1u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 710 920 670 {lab=XB}
C {lab_pin.sym} 920 670 0 1 {name=l21 lab=XB}
N 920 770 920 810 {lab=VSS}
C {lab_pin.sym} 920 810 0 1 {name=l22 lab=VSS}
N 880 740 840 740 {lab=X}
C {lab_pin.sym} 840 740 0 0 {name=l23 lab=X}
N 920 740 1020 740 {lab=VSS}
C {lab_pin.sym} 1020 740 0 1 {name=l24 lab=VSS}
T {power-up with V_DDA absent: ~40 fF to ground holds X while the PMOS gates on X
(~5 fF to the rising VDD) would lift it, so the latch settles with X low and POR_N low} 1300 370 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 540 0 0 {name=CX
model=cap_cmim
spiceprefix=X
w=5u
l=5u
m=1}
N 1400 510 1400 470 {lab=X}
C {lab_pin.sym} 1400 470 0 1 {name=l25 lab=X}
N 1400 570 1400 610 {lab=VSS}
C {lab_pin.sym} 1400 610 0 1 {name=l26 lab=VSS}
T {output from X, not XB: OK pulls XB low at ~0.8 V, while OKB holds X low until
vddok's last inverter has switched, when the level shifters' force is released too;
0.25 um lengths keep the buffer's leakage at the fast, hot corner low} 500 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1085 0 0 {name=N1
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.25u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1055 600 1015 {lab=XN}
C {lab_pin.sym} 600 1015 0 1 {name=l27 lab=XN}
N 600 1115 600 1155 {lab=VSS}
C {lab_pin.sym} 600 1155 0 1 {name=l28 lab=VSS}
N 560 1085 520 1085 {lab=X}
C {lab_pin.sym} 520 1085 0 0 {name=l29 lab=X}
N 600 1085 700 1085 {lab=VSS}
C {lab_pin.sym} 700 1085 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1085 0 0 {name=P1
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.25u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1055 920 1015 {lab=VDD}
C {lab_pin.sym} 920 1015 0 1 {name=l31 lab=VDD}
N 920 1115 920 1155 {lab=XN}
C {lab_pin.sym} 920 1155 0 1 {name=l32 lab=XN}
N 880 1085 840 1085 {lab=X}
C {lab_pin.sym} 840 1085 0 0 {name=l33 lab=X}
N 920 1085 1020 1085 {lab=VDD}
C {lab_pin.sym} 1020 1085 0 1 {name=l34 lab=VDD}
T {drives the sequencer's input buffer and its ~150 um wire (~30 fF) within a few ns} 500 1275 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1400 0 0 {name=N2
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.25u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1370 600 1330 {lab=POR_N}
C {lab_pin.sym} 600 1330 0 1 {name=l35 lab=POR_N}
N 600 1430 600 1470 {lab=VSS}
C {lab_pin.sym} 600 1470 0 1 {name=l36 lab=VSS}
N 560 1400 520 1400 {lab=XN}
C {lab_pin.sym} 520 1400 0 0 {name=l37 lab=XN}
N 600 1400 700 1400 {lab=VSS}
C {lab_pin.sym} 700 1400 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=P2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.25u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1370 920 1330 {lab=VDD}
C {lab_pin.sym} 920 1330 0 1 {name=l39 lab=VDD}
N 920 1430 920 1470 {lab=POR_N}
C {lab_pin.sym} 920 1470 0 1 {name=l40 lab=POR_N}
N 880 1400 840 1400 {lab=XN}
C {lab_pin.sym} 840 1400 0 0 {name=l41 lab=XN}
N 920 1400 1020 1400 {lab=VDD}
C {lab_pin.sym} 1020 1400 0 1 {name=l42 lab=VDD}
