v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_n: gate driver of one LX ground switch (NSW_BP or NSW_BN), with the LX park.
The switch closes for its own B phase (BO) once AOFFD (A open, delayed) is high, or for the
park (A and both B phases low, or VDD not good: PK) once AOFF is high, and in both cases
only while the output PMOS on the same node is sensed open (POFF):
  on = POFF . (BO . AOFFD + PK . AOFF),  PK = !((A + BO + BX) . OK).
It opens at once when its term falls. From A sensed open to the gate at its threshold are
two stages, which keeps the gap from A opening to the park closing under 1.5 ns, so a
flip's leftover current finds the park before LX moves; a B phase's NMOS waits for AOFFD,
like that phase's output PMOS, so both close together once L has begun to swing LX.
Ports: BO own B phase from lshift; BX the other B phase; A flip and energize; OK from
       vddok; AOFF, AOFFD from drv_a; POFF from drv_p of this node
       G  switch gate (V_DDA = closed); NOFF high = switch sensed open
       VDDA driver supply; VSS ground
Parameters: NNO G pull-down (off) and NPO G pull-up (on), in units of 10 um} 0 -250 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_BO lab=BO}
C {ipin.sym} 0 80 0 0 {name=p_BX lab=BX}
C {ipin.sym} 0 120 0 0 {name=p_A lab=A}
C {ipin.sym} 0 160 0 0 {name=p_OK lab=OK}
C {ipin.sym} 0 200 0 0 {name=p_AOFF lab=AOFF}
C {ipin.sym} 0 240 0 0 {name=p_AOFFD lab=AOFFD}
C {ipin.sym} 0 280 0 0 {name=p_POFF lab=POFF}
C {opin.sym} 0 320 0 0 {name=p_G lab=G}
C {opin.sym} 0 360 0 0 {name=p_NOFF lab=NOFF}
C {iopin.sym} 0 400 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} 0 440 0 0 {name=p_VSS lab=VSS}
T {parameters (defaults in the symbol): NNO=1 NPO=1} 0 500 0 0 0.3 0.3 {}
T {park request PK = !((A + BO + BX) . OK), one complex gate} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 165 0 0 {name=PK1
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
N 600 135 600 95 {lab=PK}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=PK}
N 600 195 600 235 {lab=R1}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=R1}
N 560 165 520 165 {lab=A}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=A}
N 600 165 700 165 {lab=VSS}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 165 0 0 {name=PK2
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
N 920 135 920 95 {lab=PK}
C {lab_pin.sym} 920 95 0 1 {name=l5 lab=PK}
N 920 195 920 235 {lab=R1}
C {lab_pin.sym} 920 235 0 1 {name=l6 lab=R1}
N 880 165 840 165 {lab=BO}
C {lab_pin.sym} 840 165 0 0 {name=l7 lab=BO}
N 920 165 1020 165 {lab=VSS}
C {lab_pin.sym} 1020 165 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 165 0 0 {name=PK3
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
N 1240 135 1240 95 {lab=PK}
C {lab_pin.sym} 1240 95 0 1 {name=l9 lab=PK}
N 1240 195 1240 235 {lab=R1}
C {lab_pin.sym} 1240 235 0 1 {name=l10 lab=R1}
N 1200 165 1160 165 {lab=BX}
C {lab_pin.sym} 1160 165 0 0 {name=l11 lab=BX}
N 1240 165 1340 165 {lab=VSS}
C {lab_pin.sym} 1340 165 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 165 0 0 {name=PK4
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
N 1560 135 1560 95 {lab=R1}
C {lab_pin.sym} 1560 95 0 1 {name=l13 lab=R1}
N 1560 195 1560 235 {lab=VSS}
C {lab_pin.sym} 1560 235 0 1 {name=l14 lab=VSS}
N 1520 165 1480 165 {lab=OK}
C {lab_pin.sym} 1480 165 0 0 {name=l15 lab=OK}
N 1560 165 1660 165 {lab=VSS}
C {lab_pin.sym} 1660 165 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 165 0 0 {name=PK5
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
N 1880 135 1880 95 {lab=VDDA}
C {lab_pin.sym} 1880 95 0 1 {name=l17 lab=VDDA}
N 1880 195 1880 235 {lab=R2}
C {lab_pin.sym} 1880 235 0 1 {name=l18 lab=R2}
N 1840 165 1800 165 {lab=A}
C {lab_pin.sym} 1800 165 0 0 {name=l19 lab=A}
N 1880 165 1980 165 {lab=VDDA}
C {lab_pin.sym} 1980 165 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 165 0 0 {name=PK6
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
N 2200 135 2200 95 {lab=R2}
C {lab_pin.sym} 2200 95 0 1 {name=l21 lab=R2}
N 2200 195 2200 235 {lab=R3}
C {lab_pin.sym} 2200 235 0 1 {name=l22 lab=R3}
N 2160 165 2120 165 {lab=BO}
C {lab_pin.sym} 2120 165 0 0 {name=l23 lab=BO}
N 2200 165 2300 165 {lab=VDDA}
C {lab_pin.sym} 2300 165 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 405 0 0 {name=PK7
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
N 600 375 600 335 {lab=R3}
C {lab_pin.sym} 600 335 0 1 {name=l25 lab=R3}
N 600 435 600 475 {lab=PK}
C {lab_pin.sym} 600 475 0 1 {name=l26 lab=PK}
N 560 405 520 405 {lab=BX}
C {lab_pin.sym} 520 405 0 0 {name=l27 lab=BX}
N 600 405 700 405 {lab=VDDA}
C {lab_pin.sym} 700 405 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 405 0 0 {name=PK8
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
N 920 375 920 335 {lab=VDDA}
C {lab_pin.sym} 920 335 0 1 {name=l29 lab=VDDA}
N 920 435 920 475 {lab=PK}
C {lab_pin.sym} 920 475 0 1 {name=l30 lab=PK}
N 880 405 840 405 {lab=OK}
C {lab_pin.sym} 840 405 0 0 {name=l31 lab=OK}
N 920 405 1020 405 {lab=VDDA}
C {lab_pin.sym} 1020 405 0 1 {name=l32 lab=VDDA}
T {interlock gate NB = !(POFF . (BO . AOFFD + PK . AOFF)): 16 um NMOS make the on edge (the
park's) fast; it drives the final stage's gates (about 0.15 pF) directly} 500 595 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 735 0 0 {name=NA1
model=sg13_hv_nmos
spiceprefix=X
w=16u
l=0.45u
ng=1
m=1
as=5.44p
ad=5.44p
ps=32.68u
pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 705 600 665 {lab=NB}
C {lab_pin.sym} 600 665 0 1 {name=l33 lab=NB}
N 600 765 600 805 {lab=N1}
C {lab_pin.sym} 600 805 0 1 {name=l34 lab=N1}
N 560 735 520 735 {lab=POFF}
C {lab_pin.sym} 520 735 0 0 {name=l35 lab=POFF}
N 600 735 700 735 {lab=VSS}
C {lab_pin.sym} 700 735 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 735 0 0 {name=NA2
model=sg13_hv_nmos
spiceprefix=X
w=16u
l=0.45u
ng=1
m=1
as=5.44p
ad=5.44p
ps=32.68u
pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 705 920 665 {lab=N1}
C {lab_pin.sym} 920 665 0 1 {name=l37 lab=N1}
N 920 765 920 805 {lab=N2}
C {lab_pin.sym} 920 805 0 1 {name=l38 lab=N2}
N 880 735 840 735 {lab=BO}
C {lab_pin.sym} 840 735 0 0 {name=l39 lab=BO}
N 920 735 1020 735 {lab=VSS}
C {lab_pin.sym} 1020 735 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 735 0 0 {name=NA3
model=sg13_hv_nmos
spiceprefix=X
w=16u
l=0.45u
ng=1
m=1
as=5.44p
ad=5.44p
ps=32.68u
pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 705 1240 665 {lab=N2}
C {lab_pin.sym} 1240 665 0 1 {name=l41 lab=N2}
N 1240 765 1240 805 {lab=VSS}
C {lab_pin.sym} 1240 805 0 1 {name=l42 lab=VSS}
N 1200 735 1160 735 {lab=AOFFD}
C {lab_pin.sym} 1160 735 0 0 {name=l43 lab=AOFFD}
N 1240 735 1340 735 {lab=VSS}
C {lab_pin.sym} 1340 735 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 735 0 0 {name=NA4
model=sg13_hv_nmos
spiceprefix=X
w=16u
l=0.45u
ng=1
m=1
as=5.44p
ad=5.44p
ps=32.68u
pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 705 1560 665 {lab=N1}
C {lab_pin.sym} 1560 665 0 1 {name=l45 lab=N1}
N 1560 765 1560 805 {lab=N3}
C {lab_pin.sym} 1560 805 0 1 {name=l46 lab=N3}
N 1520 735 1480 735 {lab=PK}
C {lab_pin.sym} 1480 735 0 0 {name=l47 lab=PK}
N 1560 735 1660 735 {lab=VSS}
C {lab_pin.sym} 1660 735 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 735 0 0 {name=NA5
model=sg13_hv_nmos
spiceprefix=X
w=16u
l=0.45u
ng=1
m=1
as=5.44p
ad=5.44p
ps=32.68u
pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 705 1880 665 {lab=N3}
C {lab_pin.sym} 1880 665 0 1 {name=l49 lab=N3}
N 1880 765 1880 805 {lab=VSS}
C {lab_pin.sym} 1880 805 0 1 {name=l50 lab=VSS}
N 1840 735 1800 735 {lab=AOFF}
C {lab_pin.sym} 1800 735 0 0 {name=l51 lab=AOFF}
N 1880 735 1980 735 {lab=VSS}
C {lab_pin.sym} 1980 735 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 735 0 0 {name=NA6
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
N 2200 705 2200 665 {lab=VDDA}
C {lab_pin.sym} 2200 665 0 1 {name=l53 lab=VDDA}
N 2200 765 2200 805 {lab=NB}
C {lab_pin.sym} 2200 805 0 1 {name=l54 lab=NB}
N 2160 735 2120 735 {lab=POFF}
C {lab_pin.sym} 2120 735 0 0 {name=l55 lab=POFF}
N 2200 735 2300 735 {lab=VDDA}
C {lab_pin.sym} 2300 735 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 975 0 0 {name=NA7
model=sg13_hv_pmos
spiceprefix=X
w=12u
l=0.45u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 945 600 905 {lab=N4}
C {lab_pin.sym} 600 905 0 1 {name=l57 lab=N4}
N 600 1005 600 1045 {lab=NB}
C {lab_pin.sym} 600 1045 0 1 {name=l58 lab=NB}
N 560 975 520 975 {lab=BO}
C {lab_pin.sym} 520 975 0 0 {name=l59 lab=BO}
N 600 975 700 975 {lab=VDDA}
C {lab_pin.sym} 700 975 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 975 0 0 {name=NA8
model=sg13_hv_pmos
spiceprefix=X
w=12u
l=0.45u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 945 920 905 {lab=N4}
C {lab_pin.sym} 920 905 0 1 {name=l61 lab=N4}
N 920 1005 920 1045 {lab=NB}
C {lab_pin.sym} 920 1045 0 1 {name=l62 lab=NB}
N 880 975 840 975 {lab=AOFFD}
C {lab_pin.sym} 840 975 0 0 {name=l63 lab=AOFFD}
N 920 975 1020 975 {lab=VDDA}
C {lab_pin.sym} 1020 975 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 975 0 0 {name=NA9
model=sg13_hv_pmos
spiceprefix=X
w=12u
l=0.45u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 945 1240 905 {lab=VDDA}
C {lab_pin.sym} 1240 905 0 1 {name=l65 lab=VDDA}
N 1240 1005 1240 1045 {lab=N4}
C {lab_pin.sym} 1240 1045 0 1 {name=l66 lab=N4}
N 1200 975 1160 975 {lab=PK}
C {lab_pin.sym} 1160 975 0 0 {name=l67 lab=PK}
N 1240 975 1340 975 {lab=VDDA}
C {lab_pin.sym} 1340 975 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 975 0 0 {name=NA10
model=sg13_hv_pmos
spiceprefix=X
w=12u
l=0.45u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 945 1560 905 {lab=VDDA}
C {lab_pin.sym} 1560 905 0 1 {name=l69 lab=VDDA}
N 1560 1005 1560 1045 {lab=N4}
C {lab_pin.sym} 1560 1045 0 1 {name=l70 lab=N4}
N 1520 975 1480 975 {lab=AOFF}
C {lab_pin.sym} 1480 975 0 0 {name=l71 lab=AOFF}
N 1560 975 1660 975 {lab=VDDA}
C {lab_pin.sym} 1660 975 0 1 {name=l72 lab=VDDA}
T {final stage: the pull-up closes the park, so it is the strong side here} 500 1165 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1290 0 0 {name=ON
model=sg13_hv_nmos
spiceprefix=X
w=10u
l=0.45u
ng=2
m=\{NNO\}
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1260 600 1220 {lab=G}
C {lab_pin.sym} 600 1220 0 1 {name=l73 lab=G}
N 600 1320 600 1360 {lab=VSS}
C {lab_pin.sym} 600 1360 0 1 {name=l74 lab=VSS}
N 560 1290 520 1290 {lab=NB}
C {lab_pin.sym} 520 1290 0 0 {name=l75 lab=NB}
N 600 1290 700 1290 {lab=VSS}
C {lab_pin.sym} 700 1290 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1290 0 0 {name=OP
model=sg13_hv_pmos
spiceprefix=X
w=10u
l=0.45u
ng=2
m=\{NPO\}
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1260 920 1220 {lab=VDDA}
C {lab_pin.sym} 920 1220 0 1 {name=l77 lab=VDDA}
N 920 1320 920 1360 {lab=G}
C {lab_pin.sym} 920 1360 0 1 {name=l78 lab=G}
N 880 1290 840 1290 {lab=NB}
C {lab_pin.sym} 840 1290 0 0 {name=l79 lab=NB}
N 920 1290 1020 1290 {lab=VDDA}
C {lab_pin.sym} 1020 1290 0 1 {name=l80 lab=VDDA}
T {open sense: NOFF rises when G is below about 1 V} 500 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1605 0 0 {name=SNN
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
N 600 1575 600 1535 {lab=NOFF}
C {lab_pin.sym} 600 1535 0 1 {name=l81 lab=NOFF}
N 600 1635 600 1675 {lab=VSS}
C {lab_pin.sym} 600 1675 0 1 {name=l82 lab=VSS}
N 560 1605 520 1605 {lab=G}
C {lab_pin.sym} 520 1605 0 0 {name=l83 lab=G}
N 600 1605 700 1605 {lab=VSS}
C {lab_pin.sym} 700 1605 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1605 0 0 {name=SNP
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
N 920 1575 920 1535 {lab=VDDA}
C {lab_pin.sym} 920 1535 0 1 {name=l85 lab=VDDA}
N 920 1635 920 1675 {lab=NOFF}
C {lab_pin.sym} 920 1675 0 1 {name=l86 lab=NOFF}
N 880 1605 840 1605 {lab=G}
C {lab_pin.sym} 840 1605 0 0 {name=l87 lab=G}
N 920 1605 1020 1605 {lab=VDDA}
C {lab_pin.sym} 1020 1605 0 1 {name=l88 lab=VDDA}
