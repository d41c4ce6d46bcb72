v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lshift: level shifter from VDD to V_DDA, true and complement, for the power-stage drivers.
No static current: the VDD-side inverter is complementary and the V_DDA side is a
cross-coupled latch. With VDD absent the latch would hold either state, so while VDD is
not good one force input holds it in the state that the sequencer's reset asks for (FX
pulls X low: the switch open; FXB pulls XB low: closed); no latch then flips while VDD
rises, and every driver behind it also takes OK from the VDD-good detector (vddok).
Ports: IN   VDD-domain logic from the sequencer's output buffer
       FX, FXB  force inputs from vddok's OKB, or VSS where unused
       Y    V_DDA-domain copy of IN;  YB  its complement
       VDDA driver supply (1.5 to 3.6 V); VDD control supply (1.08 V and up); VSS ground} 0 -190 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_IN lab=IN}
C {ipin.sym} 0 80 0 0 {name=p_FX lab=FX}
C {ipin.sym} 0 120 0 0 {name=p_FXB lab=FXB}
C {opin.sym} 0 160 0 0 {name=p_Y lab=Y}
C {opin.sym} 0 200 0 0 {name=p_YB lab=YB}
C {iopin.sym} 0 240 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} 0 280 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 320 0 0 {name=p_VSS lab=VSS}
T {input inverter in the VDD domain: minimum LV devices, it only drives one shifter NMOS} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 165 0 0 {name=I1N
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 135 600 95 {lab=INB}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=INB}
N 600 195 600 235 {lab=VSS}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=VSS}
N 560 165 520 165 {lab=IN}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=IN}
N 600 165 700 165 {lab=VSS}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 165 0 0 {name=I1P
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 135 920 95 {lab=VDD}
C {lab_pin.sym} 920 95 0 1 {name=l5 lab=VDD}
N 920 195 920 235 {lab=INB}
C {lab_pin.sym} 920 235 0 1 {name=l6 lab=INB}
N 880 165 840 165 {lab=IN}
C {lab_pin.sym} 840 165 0 0 {name=l7 lab=IN}
N 920 165 1020 165 {lab=VDD}
C {lab_pin.sym} 1020 165 0 1 {name=l8 lab=VDD}
T {shifter: 20 um HV NMOS at V_gs = 1.08 V overpower the 1 um / 1 um HV PMOS at 3.6 V
(about 10 : 1 in current), so the latch flips at the lowest VDD with the highest V_DDA} 500 355 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 495 0 0 {name=LN1
model=sg13_hv_nmos
spiceprefix=X
w=20u
l=0.45u
ng=2
m=1
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 465 600 425 {lab=XB}
C {lab_pin.sym} 600 425 0 1 {name=l9 lab=XB}
N 600 525 600 565 {lab=VSS}
C {lab_pin.sym} 600 565 0 1 {name=l10 lab=VSS}
N 560 495 520 495 {lab=IN}
C {lab_pin.sym} 520 495 0 0 {name=l11 lab=IN}
N 600 495 700 495 {lab=VSS}
C {lab_pin.sym} 700 495 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 495 0 0 {name=LN2
model=sg13_hv_nmos
spiceprefix=X
w=20u
l=0.45u
ng=2
m=1
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 465 920 425 {lab=X}
C {lab_pin.sym} 920 425 0 1 {name=l13 lab=X}
N 920 525 920 565 {lab=VSS}
C {lab_pin.sym} 920 565 0 1 {name=l14 lab=VSS}
N 880 495 840 495 {lab=INB}
C {lab_pin.sym} 840 495 0 0 {name=l15 lab=INB}
N 920 495 1020 495 {lab=VSS}
C {lab_pin.sym} 1020 495 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 495 0 0 {name=LP1
model=sg13_hv_pmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 465 1240 425 {lab=VDDA}
C {lab_pin.sym} 1240 425 0 1 {name=l17 lab=VDDA}
N 1240 525 1240 565 {lab=XB}
C {lab_pin.sym} 1240 565 0 1 {name=l18 lab=XB}
N 1200 495 1160 495 {lab=X}
C {lab_pin.sym} 1160 495 0 0 {name=l19 lab=X}
N 1240 495 1340 495 {lab=VDDA}
C {lab_pin.sym} 1340 495 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 495 0 0 {name=LP2
model=sg13_hv_pmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 465 1560 425 {lab=VDDA}
C {lab_pin.sym} 1560 425 0 1 {name=l21 lab=VDDA}
N 1560 525 1560 565 {lab=X}
C {lab_pin.sym} 1560 565 0 1 {name=l22 lab=X}
N 1520 495 1480 495 {lab=XB}
C {lab_pin.sym} 1480 495 0 0 {name=l23 lab=XB}
N 1560 495 1660 495 {lab=VDDA}
C {lab_pin.sym} 1660 495 0 1 {name=l24 lab=VDDA}
T {force devices: 2 um against the 1 um / 1 um PMOS, so the forced state holds at any V_DDA} 500 685 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 810 0 0 {name=F1
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 780 600 740 {lab=X}
C {lab_pin.sym} 600 740 0 1 {name=l25 lab=X}
N 600 840 600 880 {lab=VSS}
C {lab_pin.sym} 600 880 0 1 {name=l26 lab=VSS}
N 560 810 520 810 {lab=FX}
C {lab_pin.sym} 520 810 0 0 {name=l27 lab=FX}
N 600 810 700 810 {lab=VSS}
C {lab_pin.sym} 700 810 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 810 0 0 {name=F2
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 780 920 740 {lab=XB}
C {lab_pin.sym} 920 740 0 1 {name=l29 lab=XB}
N 920 840 920 880 {lab=VSS}
C {lab_pin.sym} 920 880 0 1 {name=l30 lab=VSS}
N 880 810 840 810 {lab=FXB}
C {lab_pin.sym} 840 810 0 0 {name=l31 lab=FXB}
N 920 810 1020 810 {lab=VSS}
C {lab_pin.sym} 1020 810 0 1 {name=l32 lab=VSS}
T {output inverters, one on each latch node so that both carry the same load; Y drives
about 60 um of gate in the drivers (A, park logic, supply selector's HOLD), YB about 20 um} 500 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1140 0 0 {name=BYN
model=sg13_hv_nmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1110 600 1070 {lab=Y}
C {lab_pin.sym} 600 1070 0 1 {name=l33 lab=Y}
N 600 1170 600 1210 {lab=VSS}
C {lab_pin.sym} 600 1210 0 1 {name=l34 lab=VSS}
N 560 1140 520 1140 {lab=XB}
C {lab_pin.sym} 520 1140 0 0 {name=l35 lab=XB}
N 600 1140 700 1140 {lab=VSS}
C {lab_pin.sym} 700 1140 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1140 0 0 {name=BYP
model=sg13_hv_pmos
spiceprefix=X
w=8u
l=0.45u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1110 920 1070 {lab=VDDA}
C {lab_pin.sym} 920 1070 0 1 {name=l37 lab=VDDA}
N 920 1170 920 1210 {lab=Y}
C {lab_pin.sym} 920 1210 0 1 {name=l38 lab=Y}
N 880 1140 840 1140 {lab=XB}
C {lab_pin.sym} 840 1140 0 0 {name=l39 lab=XB}
N 920 1140 1020 1140 {lab=VDDA}
C {lab_pin.sym} 1020 1140 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1140 0 0 {name=BBN
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1110 1240 1070 {lab=YB}
C {lab_pin.sym} 1240 1070 0 1 {name=l41 lab=YB}
N 1240 1170 1240 1210 {lab=VSS}
C {lab_pin.sym} 1240 1210 0 1 {name=l42 lab=VSS}
N 1200 1140 1160 1140 {lab=X}
C {lab_pin.sym} 1160 1140 0 0 {name=l43 lab=X}
N 1240 1140 1340 1140 {lab=VSS}
C {lab_pin.sym} 1340 1140 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1140 0 0 {name=BBP
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1110 1560 1070 {lab=VDDA}
C {lab_pin.sym} 1560 1070 0 1 {name=l45 lab=VDDA}
N 1560 1170 1560 1210 {lab=YB}
C {lab_pin.sym} 1560 1210 0 1 {name=l46 lab=YB}
N 1520 1140 1480 1140 {lab=X}
C {lab_pin.sym} 1480 1140 0 0 {name=l47 lab=X}
N 1560 1140 1660 1140 {lab=VDDA}
C {lab_pin.sym} 1660 1140 0 1 {name=l48 lab=VDDA}
