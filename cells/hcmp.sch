v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hcmp: hysteresis comparator that squares the tracker's decision node to VDD logic.
The decision node rests near VSUP and falls when the tracker decides, so the input device
is a PMOS from VSUP: it trips ~0.5 V below VSUP, a short swing for the few pA the
tracker has at the turn. Input stage (VSUP domain): PMOS input current-limited to 5 nA into
an NMOS diode; a mirror of it fights a 2.5 nA source (node A), and a current-starved
inverter makes B = not A. There is no hysteresis loop: the decision node already swings
rail to rail, and a loop switched at nA levels stopped ngspice at the trip. Two VDD inverters with HV
devices take B down to VDD logic, and gates force both outputs low while EN is low.
Static current ~3 nA (input high) to ~9 nA (input low) from VSUP; none from VDD.
Ports: IN   decision node (tracker's ZD), rests near VSUP
       EN   VDD logic, high = outputs active; low forces OUT = OUTB = 0
       OUT  VDD logic, EN and (IN high)
       OUTB VDD logic, EN and (IN low)
       VSUP supply of the input stage; VDD logic supply; VSS ground
       VBP  PMOS bias from the tracker (VSUP - V_SG of its 2/4 um, 10 nA diode)} 0 -280 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_IN lab=IN}
C {ipin.sym} 0 80 0 0 {name=p_EN lab=EN}
C {opin.sym} 0 120 0 0 {name=p_OUT lab=OUT}
C {opin.sym} 0 160 0 0 {name=p_OUTB lab=OUTB}
C {iopin.sym} 0 200 0 0 {name=p_VSUP lab=VSUP}
C {iopin.sym} 0 240 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 280 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} 0 320 0 0 {name=p_VBP lab=VBP}
T {stage 1: limiter (1/4 um: 5 nA) in series with the input PMOS 1/0.45 um (2.5 fF of gate
on the decision node; passes 2.5 nA at V_SG ~0.5 V)} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 180 0 0 {name=MPL
model=sg13_hv_pmos
spiceprefix=X
w=1u
l=4u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 150 600 110 {lab=VSUP}
C {lab_pin.sym} 600 110 0 1 {name=l1 lab=VSUP}
N 600 210 600 250 {lab=S1}
C {lab_pin.sym} 600 250 0 1 {name=l2 lab=S1}
N 560 180 520 180 {lab=VBP}
C {lab_pin.sym} 520 180 0 0 {name=l3 lab=VBP}
N 600 180 700 180 {lab=VSUP}
C {lab_pin.sym} 700 180 0 1 {name=l4 lab=VSUP}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 180 0 0 {name=MPI
model=sg13_hv_pmos
spiceprefix=X
w=1u
l=0.45u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 150 920 110 {lab=S1}
C {lab_pin.sym} 920 110 0 1 {name=l5 lab=S1}
N 920 210 920 250 {lab=X}
C {lab_pin.sym} 920 250 0 1 {name=l6 lab=X}
N 880 180 840 180 {lab=IN}
C {lab_pin.sym} 840 180 0 0 {name=l7 lab=IN}
N 920 180 1020 180 {lab=VSUP}
C {lab_pin.sym} 1020 180 0 1 {name=l8 lab=VSUP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 180 0 0 {name=MNX
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=4u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 150 1240 110 {lab=X}
C {lab_pin.sym} 1240 110 0 1 {name=l9 lab=X}
N 1240 210 1240 250 {lab=VSS}
C {lab_pin.sym} 1240 250 0 1 {name=l10 lab=VSS}
N 1200 180 1160 180 {lab=X}
C {lab_pin.sym} 1160 180 0 0 {name=l11 lab=X}
N 1240 180 1340 180 {lab=VSS}
C {lab_pin.sym} 1340 180 0 1 {name=l12 lab=VSS}
T {stage 2: copy of X against a 2.5 nA source (0.5/4 um); A low once the input passes 2.5 nA} 500 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 495 0 0 {name=MP2
model=sg13_hv_pmos
spiceprefix=X
w=0.5u
l=4u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 465 600 425 {lab=VSUP}
C {lab_pin.sym} 600 425 0 1 {name=l13 lab=VSUP}
N 600 525 600 565 {lab=A}
C {lab_pin.sym} 600 565 0 1 {name=l14 lab=A}
N 560 495 520 495 {lab=VBP}
C {lab_pin.sym} 520 495 0 0 {name=l15 lab=VBP}
N 600 495 700 495 {lab=VSUP}
C {lab_pin.sym} 700 495 0 1 {name=l16 lab=VSUP}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 495 0 0 {name=MN2
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=4u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 465 920 425 {lab=A}
C {lab_pin.sym} 920 425 0 1 {name=l17 lab=A}
N 920 525 920 565 {lab=VSS}
C {lab_pin.sym} 920 565 0 1 {name=l18 lab=VSS}
N 880 495 840 495 {lab=X}
C {lab_pin.sym} 840 495 0 0 {name=l19 lab=X}
N 920 495 1020 495 {lab=VSS}
C {lab_pin.sym} 1020 495 0 1 {name=l20 lab=VSS}
T {stage 3: B = not A, 2.5 nA source, HV NMOS 1/1 um} 500 1015 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1140 0 0 {name=MP3
model=sg13_hv_pmos
spiceprefix=X
w=0.5u
l=4u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1110 600 1070 {lab=VSUP}
C {lab_pin.sym} 600 1070 0 1 {name=l29 lab=VSUP}
N 600 1170 600 1210 {lab=B}
C {lab_pin.sym} 600 1210 0 1 {name=l30 lab=B}
N 560 1140 520 1140 {lab=VBP}
C {lab_pin.sym} 520 1140 0 0 {name=l31 lab=VBP}
N 600 1140 700 1140 {lab=VSUP}
C {lab_pin.sym} 700 1140 0 1 {name=l32 lab=VSUP}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1140 0 0 {name=MN3
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1110 920 1070 {lab=B}
C {lab_pin.sym} 920 1070 0 1 {name=l33 lab=B}
N 920 1170 920 1210 {lab=VSS}
C {lab_pin.sym} 920 1210 0 1 {name=l34 lab=VSS}
N 880 1140 840 1140 {lab=A}
C {lab_pin.sym} 840 1140 0 0 {name=l35 lab=A}
N 920 1140 1020 1140 {lab=VSS}
C {lab_pin.sym} 1020 1140 0 1 {name=l36 lab=VSS}
T {down-shift to VDD: Q = not B, QB = not Q, HV devices (B at VSUP holds the PMOS off).
A cross-coupled latch here snapped inside one time step as B crawled through its threshold
and stopped ngspice; plain inverters follow B with no regeneration. Q = IN high = A high.} 500 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1470 0 0 {name=ML1
model=sg13_hv_pmos
spiceprefix=X
w=0.6u
l=0.45u
ng=1
m=1
as=0.18p
ad=0.18p
ps=1.8u
pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1440 600 1400 {lab=VDD}
C {lab_pin.sym} 600 1400 0 1 {name=l37 lab=VDD}
N 600 1500 600 1540 {lab=Q}
C {lab_pin.sym} 600 1540 0 1 {name=l38 lab=Q}
N 560 1470 520 1470 {lab=B}
C {lab_pin.sym} 520 1470 0 0 {name=l39 lab=B}
N 600 1470 700 1470 {lab=VDD}
C {lab_pin.sym} 700 1470 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1470 0 0 {name=ML2
model=sg13_hv_nmos
spiceprefix=X
w=0.3u
l=0.45u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1440 920 1400 {lab=Q}
C {lab_pin.sym} 920 1400 0 1 {name=l41 lab=Q}
N 920 1500 920 1540 {lab=VSS}
C {lab_pin.sym} 920 1540 0 1 {name=l42 lab=VSS}
N 880 1470 840 1470 {lab=B}
C {lab_pin.sym} 840 1470 0 0 {name=l43 lab=B}
N 920 1470 1020 1470 {lab=VSS}
C {lab_pin.sym} 1020 1470 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1470 0 0 {name=ML3
model=sg13_hv_pmos
spiceprefix=X
w=0.6u
l=0.45u
ng=1
m=1
as=0.18p
ad=0.18p
ps=1.8u
pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1440 1240 1400 {lab=VDD}
C {lab_pin.sym} 1240 1400 0 1 {name=l45 lab=VDD}
N 1240 1500 1240 1540 {lab=QB}
C {lab_pin.sym} 1240 1540 0 1 {name=l46 lab=QB}
N 1200 1470 1160 1470 {lab=Q}
C {lab_pin.sym} 1160 1470 0 0 {name=l47 lab=Q}
N 1240 1470 1340 1470 {lab=VDD}
C {lab_pin.sym} 1340 1470 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1470 0 0 {name=ML4
model=sg13_hv_nmos
spiceprefix=X
w=0.3u
l=0.45u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1440 1560 1400 {lab=QB}
C {lab_pin.sym} 1560 1400 0 1 {name=l49 lab=QB}
N 1560 1500 1560 1540 {lab=VSS}
C {lab_pin.sym} 1560 1540 0 1 {name=l50 lab=VSS}
N 1520 1470 1480 1470 {lab=Q}
C {lab_pin.sym} 1480 1470 0 0 {name=l51 lab=Q}
N 1560 1470 1660 1470 {lab=VSS}
C {lab_pin.sym} 1660 1470 0 1 {name=l52 lab=VSS}
T {output gates (VDD, HV devices for low leakage): ENB = not EN;
OUT = NOR(QB, ENB) = Q and EN;  OUTB = NOR(Q, ENB) = QB and EN} 500 1660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1800 0 0 {name=IEP
model=sg13_hv_pmos
spiceprefix=X
w=0.6u
l=0.45u
ng=1
m=1
as=0.18p
ad=0.18p
ps=1.8u
pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1770 600 1730 {lab=VDD}
C {lab_pin.sym} 600 1730 0 1 {name=l53 lab=VDD}
N 600 1830 600 1870 {lab=ENB}
C {lab_pin.sym} 600 1870 0 1 {name=l54 lab=ENB}
N 560 1800 520 1800 {lab=EN}
C {lab_pin.sym} 520 1800 0 0 {name=l55 lab=EN}
N 600 1800 700 1800 {lab=VDD}
C {lab_pin.sym} 700 1800 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1800 0 0 {name=IEN
model=sg13_hv_nmos
spiceprefix=X
w=0.3u
l=0.45u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1770 920 1730 {lab=ENB}
C {lab_pin.sym} 920 1730 0 1 {name=l57 lab=ENB}
N 920 1830 920 1870 {lab=VSS}
C {lab_pin.sym} 920 1870 0 1 {name=l58 lab=VSS}
N 880 1800 840 1800 {lab=EN}
C {lab_pin.sym} 840 1800 0 0 {name=l59 lab=EN}
N 920 1800 1020 1800 {lab=VSS}
C {lab_pin.sym} 1020 1800 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1800 0 0 {name=OA1
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1770 1240 1730 {lab=VDD}
C {lab_pin.sym} 1240 1730 0 1 {name=l61 lab=VDD}
N 1240 1830 1240 1870 {lab=NA}
C {lab_pin.sym} 1240 1870 0 1 {name=l62 lab=NA}
N 1200 1800 1160 1800 {lab=ENB}
C {lab_pin.sym} 1160 1800 0 0 {name=l63 lab=ENB}
N 1240 1800 1340 1800 {lab=VDD}
C {lab_pin.sym} 1340 1800 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1800 0 0 {name=OA2
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1770 1560 1730 {lab=NA}
C {lab_pin.sym} 1560 1730 0 1 {name=l65 lab=NA}
N 1560 1830 1560 1870 {lab=OUT}
C {lab_pin.sym} 1560 1870 0 1 {name=l66 lab=OUT}
N 1520 1800 1480 1800 {lab=QB}
C {lab_pin.sym} 1480 1800 0 0 {name=l67 lab=QB}
N 1560 1800 1660 1800 {lab=VDD}
C {lab_pin.sym} 1660 1800 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1800 0 0 {name=OA3
model=sg13_hv_nmos
spiceprefix=X
w=0.6u
l=0.45u
ng=1
m=1
as=0.18p
ad=0.18p
ps=1.8u
pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 1770 1880 1730 {lab=OUT}
C {lab_pin.sym} 1880 1730 0 1 {name=l69 lab=OUT}
N 1880 1830 1880 1870 {lab=VSS}
C {lab_pin.sym} 1880 1870 0 1 {name=l70 lab=VSS}
N 1840 1800 1800 1800 {lab=QB}
C {lab_pin.sym} 1800 1800 0 0 {name=l71 lab=QB}
N 1880 1800 1980 1800 {lab=VSS}
C {lab_pin.sym} 1980 1800 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1800 0 0 {name=OA4
model=sg13_hv_nmos
spiceprefix=X
w=0.6u
l=0.45u
ng=1
m=1
as=0.18p
ad=0.18p
ps=1.8u
pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 1770 2200 1730 {lab=OUT}
C {lab_pin.sym} 2200 1730 0 1 {name=l73 lab=OUT}
N 2200 1830 2200 1870 {lab=VSS}
C {lab_pin.sym} 2200 1870 0 1 {name=l74 lab=VSS}
N 2160 1800 2120 1800 {lab=ENB}
C {lab_pin.sym} 2120 1800 0 0 {name=l75 lab=ENB}
N 2200 1800 2300 1800 {lab=VSS}
C {lab_pin.sym} 2300 1800 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 2040 0 0 {name=OB1
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 2010 600 1970 {lab=VDD}
C {lab_pin.sym} 600 1970 0 1 {name=l77 lab=VDD}
N 600 2070 600 2110 {lab=NB}
C {lab_pin.sym} 600 2110 0 1 {name=l78 lab=NB}
N 560 2040 520 2040 {lab=ENB}
C {lab_pin.sym} 520 2040 0 0 {name=l79 lab=ENB}
N 600 2040 700 2040 {lab=VDD}
C {lab_pin.sym} 700 2040 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2040 0 0 {name=OB2
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 2010 920 1970 {lab=NB}
C {lab_pin.sym} 920 1970 0 1 {name=l81 lab=NB}
N 920 2070 920 2110 {lab=OUTB}
C {lab_pin.sym} 920 2110 0 1 {name=l82 lab=OUTB}
N 880 2040 840 2040 {lab=Q}
C {lab_pin.sym} 840 2040 0 0 {name=l83 lab=Q}
N 920 2040 1020 2040 {lab=VDD}
C {lab_pin.sym} 1020 2040 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 2040 0 0 {name=OB3
model=sg13_hv_nmos
spiceprefix=X
w=0.6u
l=0.45u
ng=1
m=1
as=0.18p
ad=0.18p
ps=1.8u
pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 2010 1240 1970 {lab=OUTB}
C {lab_pin.sym} 1240 1970 0 1 {name=l85 lab=OUTB}
N 1240 2070 1240 2110 {lab=VSS}
C {lab_pin.sym} 1240 2110 0 1 {name=l86 lab=VSS}
N 1200 2040 1160 2040 {lab=Q}
C {lab_pin.sym} 1160 2040 0 0 {name=l87 lab=Q}
N 1240 2040 1340 2040 {lab=VSS}
C {lab_pin.sym} 1340 2040 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 2040 0 0 {name=OB4
model=sg13_hv_nmos
spiceprefix=X
w=0.6u
l=0.45u
ng=1
m=1
as=0.18p
ad=0.18p
ps=1.8u
pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 2010 1560 1970 {lab=OUTB}
C {lab_pin.sym} 1560 1970 0 1 {name=l89 lab=OUTB}
N 1560 2070 1560 2110 {lab=VSS}
C {lab_pin.sym} 1560 2110 0 1 {name=l90 lab=VSS}
N 1520 2040 1480 2040 {lab=ENB}
C {lab_pin.sym} 1480 2040 0 0 {name=l91 lab=ENB}
N 1560 2040 1660 2040 {lab=VSS}
C {lab_pin.sym} 1660 2040 0 1 {name=l92 lab=VSS}
