v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_a: gate driver of the two flip and energize switches (A), with its interlock.
A closes only while IN and OK are high and both LX ground switches are sensed open
(NOFFP, NOFFN from drv_n); it opens at once when any of them falls. AOFF tells the LX
switches' drivers that A is open: it rises when G has fallen below about 0.8 V; AOFFD
follows it about 1.5 ns later and lets a B phase's switches close, so that the inductor's
current has begun to swing both LX nodes before they are pulled (the park takes AOFF).
The final stages are skewed: a strong off device and a weak on device, which spreads
the on-edge gate charge and limits the droop of V_DDA.
Ports: IN A from lshift; OK from vddok; NOFFP, NOFFN park switches sensed open
       G  NMOS gates (V_DDA = closed); GB PMOS gates (0 = closed); AOFF high = A open;
       AOFFD AOFF delayed, for the B phases
       VDDA driver supply; VSS ground
Parameters: final-stage widths in units of 10 um, sized from the load
       NNO: G pull-down (off, fast); NPO: G pull-up (on, slow)
       NPB: GB pull-up (off, fast); NNB: GB pull-down (on, slow)
       NPD: pre-driver strength, in units of (2 um NMOS, 4 um PMOS)} 0 -280 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_IN lab=IN}
C {ipin.sym} 0 80 0 0 {name=p_OK lab=OK}
C {ipin.sym} 0 120 0 0 {name=p_NOFFP lab=NOFFP}
C {ipin.sym} 0 160 0 0 {name=p_NOFFN lab=NOFFN}
C {opin.sym} 0 200 0 0 {name=p_G lab=G}
C {opin.sym} 0 240 0 0 {name=p_GB lab=GB}
C {opin.sym} 0 280 0 0 {name=p_AOFF lab=AOFF}
C {iopin.sym} 0 320 0 0 {name=p_AOFFD lab=AOFFD}
C {iopin.sym} 0 360 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} 0 400 0 0 {name=p_VSS lab=VSS}
T {parameters (defaults in the symbol): NNO=1 NPO=1 NPB=1 NNB=1 NPD=1} 0 460 0 0 0.3 0.3 {}
T {interlock NAND4: 16 um NMOS in series for the on edge, 8 um PMOS so that any input
falling lifts NB fast (the off edge)} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 180 0 0 {name=NA1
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
N 600 150 600 110 {lab=NB}
C {lab_pin.sym} 600 110 0 1 {name=l1 lab=NB}
N 600 210 600 250 {lab=N1}
C {lab_pin.sym} 600 250 0 1 {name=l2 lab=N1}
N 560 180 520 180 {lab=IN}
C {lab_pin.sym} 520 180 0 0 {name=l3 lab=IN}
N 600 180 700 180 {lab=VSS}
C {lab_pin.sym} 700 180 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 180 0 0 {name=NA2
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
N 920 150 920 110 {lab=N1}
C {lab_pin.sym} 920 110 0 1 {name=l5 lab=N1}
N 920 210 920 250 {lab=N2}
C {lab_pin.sym} 920 250 0 1 {name=l6 lab=N2}
N 880 180 840 180 {lab=OK}
C {lab_pin.sym} 840 180 0 0 {name=l7 lab=OK}
N 920 180 1020 180 {lab=VSS}
C {lab_pin.sym} 1020 180 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 180 0 0 {name=NA3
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
N 1240 150 1240 110 {lab=N2}
C {lab_pin.sym} 1240 110 0 1 {name=l9 lab=N2}
N 1240 210 1240 250 {lab=N3}
C {lab_pin.sym} 1240 250 0 1 {name=l10 lab=N3}
N 1200 180 1160 180 {lab=NOFFP}
C {lab_pin.sym} 1160 180 0 0 {name=l11 lab=NOFFP}
N 1240 180 1340 180 {lab=VSS}
C {lab_pin.sym} 1340 180 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 180 0 0 {name=NA4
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
N 1560 150 1560 110 {lab=N3}
C {lab_pin.sym} 1560 110 0 1 {name=l13 lab=N3}
N 1560 210 1560 250 {lab=VSS}
C {lab_pin.sym} 1560 250 0 1 {name=l14 lab=VSS}
N 1520 180 1480 180 {lab=NOFFN}
C {lab_pin.sym} 1480 180 0 0 {name=l15 lab=NOFFN}
N 1560 180 1660 180 {lab=VSS}
C {lab_pin.sym} 1660 180 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 180 0 0 {name=NA5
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
N 1880 150 1880 110 {lab=VDDA}
C {lab_pin.sym} 1880 110 0 1 {name=l17 lab=VDDA}
N 1880 210 1880 250 {lab=NB}
C {lab_pin.sym} 1880 250 0 1 {name=l18 lab=NB}
N 1840 180 1800 180 {lab=IN}
C {lab_pin.sym} 1800 180 0 0 {name=l19 lab=IN}
N 1880 180 1980 180 {lab=VDDA}
C {lab_pin.sym} 1980 180 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 180 0 0 {name=NA6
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
N 2200 150 2200 110 {lab=VDDA}
C {lab_pin.sym} 2200 110 0 1 {name=l21 lab=VDDA}
N 2200 210 2200 250 {lab=NB}
C {lab_pin.sym} 2200 250 0 1 {name=l22 lab=NB}
N 2160 180 2120 180 {lab=OK}
C {lab_pin.sym} 2120 180 0 0 {name=l23 lab=OK}
N 2200 180 2300 180 {lab=VDDA}
C {lab_pin.sym} 2300 180 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 420 0 0 {name=NA7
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
N 600 390 600 350 {lab=VDDA}
C {lab_pin.sym} 600 350 0 1 {name=l25 lab=VDDA}
N 600 450 600 490 {lab=NB}
C {lab_pin.sym} 600 490 0 1 {name=l26 lab=NB}
N 560 420 520 420 {lab=NOFFP}
C {lab_pin.sym} 520 420 0 0 {name=l27 lab=NOFFP}
N 600 420 700 420 {lab=VDDA}
C {lab_pin.sym} 700 420 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 420 0 0 {name=NA8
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
N 920 390 920 350 {lab=VDDA}
C {lab_pin.sym} 920 350 0 1 {name=l29 lab=VDDA}
N 920 450 920 490 {lab=NB}
C {lab_pin.sym} 920 490 0 1 {name=l30 lab=NB}
N 880 420 840 420 {lab=NOFFN}
C {lab_pin.sym} 840 420 0 0 {name=l31 lab=NOFFN}
N 920 420 1020 420 {lab=VDDA}
C {lab_pin.sym} 1020 420 0 1 {name=l32 lab=VDDA}
T {pre-drivers, about one fifth of the final stage's gate width} 500 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 735 0 0 {name=P5N
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=\{NPD\}
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 705 600 665 {lab=N5}
C {lab_pin.sym} 600 665 0 1 {name=l33 lab=N5}
N 600 765 600 805 {lab=VSS}
C {lab_pin.sym} 600 805 0 1 {name=l34 lab=VSS}
N 560 735 520 735 {lab=NB}
C {lab_pin.sym} 520 735 0 0 {name=l35 lab=NB}
N 600 735 700 735 {lab=VSS}
C {lab_pin.sym} 700 735 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 735 0 0 {name=P5P
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=\{NPD\}
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 705 920 665 {lab=VDDA}
C {lab_pin.sym} 920 665 0 1 {name=l37 lab=VDDA}
N 920 765 920 805 {lab=N5}
C {lab_pin.sym} 920 805 0 1 {name=l38 lab=N5}
N 880 735 840 735 {lab=NB}
C {lab_pin.sym} 840 735 0 0 {name=l39 lab=NB}
N 920 735 1020 735 {lab=VDDA}
C {lab_pin.sym} 1020 735 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 735 0 0 {name=P6N
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=\{NPD\}
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 705 1240 665 {lab=N6}
C {lab_pin.sym} 1240 665 0 1 {name=l41 lab=N6}
N 1240 765 1240 805 {lab=VSS}
C {lab_pin.sym} 1240 805 0 1 {name=l42 lab=VSS}
N 1200 735 1160 735 {lab=N5}
C {lab_pin.sym} 1160 735 0 0 {name=l43 lab=N5}
N 1240 735 1340 735 {lab=VSS}
C {lab_pin.sym} 1340 735 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 735 0 0 {name=P6P
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=\{NPD\}
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 705 1560 665 {lab=VDDA}
C {lab_pin.sym} 1560 665 0 1 {name=l45 lab=VDDA}
N 1560 765 1560 805 {lab=N6}
C {lab_pin.sym} 1560 805 0 1 {name=l46 lab=N6}
N 1520 735 1480 735 {lab=N5}
C {lab_pin.sym} 1480 735 0 0 {name=l47 lab=N5}
N 1560 735 1660 735 {lab=VDDA}
C {lab_pin.sym} 1660 735 0 1 {name=l48 lab=VDDA}
T {final stages} 500 925 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1050 0 0 {name=ONN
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
N 600 1020 600 980 {lab=G}
C {lab_pin.sym} 600 980 0 1 {name=l49 lab=G}
N 600 1080 600 1120 {lab=VSS}
C {lab_pin.sym} 600 1120 0 1 {name=l50 lab=VSS}
N 560 1050 520 1050 {lab=N6}
C {lab_pin.sym} 520 1050 0 0 {name=l51 lab=N6}
N 600 1050 700 1050 {lab=VSS}
C {lab_pin.sym} 700 1050 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1050 0 0 {name=ONP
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
N 920 1020 920 980 {lab=VDDA}
C {lab_pin.sym} 920 980 0 1 {name=l53 lab=VDDA}
N 920 1080 920 1120 {lab=G}
C {lab_pin.sym} 920 1120 0 1 {name=l54 lab=G}
N 880 1050 840 1050 {lab=N6}
C {lab_pin.sym} 840 1050 0 0 {name=l55 lab=N6}
N 920 1050 1020 1050 {lab=VDDA}
C {lab_pin.sym} 1020 1050 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1050 0 0 {name=OBN
model=sg13_hv_nmos
spiceprefix=X
w=10u
l=0.45u
ng=2
m=\{NNB\}
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1020 1240 980 {lab=GB}
C {lab_pin.sym} 1240 980 0 1 {name=l57 lab=GB}
N 1240 1080 1240 1120 {lab=VSS}
C {lab_pin.sym} 1240 1120 0 1 {name=l58 lab=VSS}
N 1200 1050 1160 1050 {lab=N5}
C {lab_pin.sym} 1160 1050 0 0 {name=l59 lab=N5}
N 1240 1050 1340 1050 {lab=VSS}
C {lab_pin.sym} 1340 1050 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1050 0 0 {name=OBP
model=sg13_hv_pmos
spiceprefix=X
w=10u
l=0.45u
ng=2
m=\{NPB\}
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1020 1560 980 {lab=VDDA}
C {lab_pin.sym} 1560 980 0 1 {name=l61 lab=VDDA}
N 1560 1080 1560 1120 {lab=GB}
C {lab_pin.sym} 1560 1120 0 1 {name=l62 lab=GB}
N 1520 1050 1480 1050 {lab=N5}
C {lab_pin.sym} 1480 1050 0 0 {name=l63 lab=N5}
N 1560 1050 1660 1050 {lab=VDDA}
C {lab_pin.sym} 1660 1050 0 1 {name=l64 lab=VDDA}
T {open sense: a 4 um NMOS against a 4 um PMOS puts the threshold near 0.8 V at V_DDA 2.5 V,
below which the switch's NMOS half is off over most of the swing; AOFF drives four gates} 500 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1380 0 0 {name=SAN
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
N 600 1350 600 1310 {lab=AOFF}
C {lab_pin.sym} 600 1310 0 1 {name=l65 lab=AOFF}
N 600 1410 600 1450 {lab=VSS}
C {lab_pin.sym} 600 1450 0 1 {name=l66 lab=VSS}
N 560 1380 520 1380 {lab=G}
C {lab_pin.sym} 520 1380 0 0 {name=l67 lab=G}
N 600 1380 700 1380 {lab=VSS}
C {lab_pin.sym} 700 1380 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1380 0 0 {name=SAP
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
N 920 1350 920 1310 {lab=VDDA}
C {lab_pin.sym} 920 1310 0 1 {name=l69 lab=VDDA}
N 920 1410 920 1450 {lab=AOFF}
C {lab_pin.sym} 920 1450 0 1 {name=l70 lab=AOFF}
N 880 1380 840 1380 {lab=G}
C {lab_pin.sym} 840 1380 0 0 {name=l71 lab=G}
N 920 1380 1020 1380 {lab=VDDA}
C {lab_pin.sym} 1020 1380 0 1 {name=l72 lab=VDDA}
T {B-phase delay: two inverters with 2 um channels, ~1.5 ns at tt; the second drives the
four B-switch gates' inputs (about 60 um of gate)} 500 1570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1710 0 0 {name=D1N
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1680 600 1640 {lab=AD1}
C {lab_pin.sym} 600 1640 0 1 {name=l73 lab=AD1}
N 600 1740 600 1780 {lab=VSS}
C {lab_pin.sym} 600 1780 0 1 {name=l74 lab=VSS}
N 560 1710 520 1710 {lab=AOFF}
C {lab_pin.sym} 520 1710 0 0 {name=l75 lab=AOFF}
N 600 1710 700 1710 {lab=VSS}
C {lab_pin.sym} 700 1710 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1710 0 0 {name=D1P
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1680 920 1640 {lab=VDDA}
C {lab_pin.sym} 920 1640 0 1 {name=l77 lab=VDDA}
N 920 1740 920 1780 {lab=AD1}
C {lab_pin.sym} 920 1780 0 1 {name=l78 lab=AD1}
N 880 1710 840 1710 {lab=AOFF}
C {lab_pin.sym} 840 1710 0 0 {name=l79 lab=AOFF}
N 920 1710 1020 1710 {lab=VDDA}
C {lab_pin.sym} 1020 1710 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1710 0 0 {name=D2N
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1680 1240 1640 {lab=AOFFD}
C {lab_pin.sym} 1240 1640 0 1 {name=l81 lab=AOFFD}
N 1240 1740 1240 1780 {lab=VSS}
C {lab_pin.sym} 1240 1780 0 1 {name=l82 lab=VSS}
N 1200 1710 1160 1710 {lab=AD1}
C {lab_pin.sym} 1160 1710 0 0 {name=l83 lab=AD1}
N 1240 1710 1340 1710 {lab=VSS}
C {lab_pin.sym} 1340 1710 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1710 0 0 {name=D2P
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1680 1560 1640 {lab=VDDA}
C {lab_pin.sym} 1560 1640 0 1 {name=l85 lab=VDDA}
N 1560 1740 1560 1780 {lab=AOFFD}
C {lab_pin.sym} 1560 1780 0 1 {name=l86 lab=AOFFD}
N 1520 1710 1480 1710 {lab=AD1}
C {lab_pin.sym} 1480 1710 0 0 {name=l87 lab=AD1}
N 1560 1710 1660 1710 {lab=VDDA}
C {lab_pin.sym} 1660 1710 0 1 {name=l88 lab=VDDA}
