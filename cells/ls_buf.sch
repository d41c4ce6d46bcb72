v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_buf: level shifter VDD -> V_DDA and gate driver of one power switch, true and complement.
Break-before-make is set here: the off edge runs straight through (X falls fast, the NAND
output rises at once), the on edge waits for a delayed copy (ON_D), so a switch turning off
and another turning on from the same clock edge are apart by the delay chain's ~3 ns.
The final stages are skewed the same way: strong off device, weak on device, which also
spreads the on-edge gate charge over ~15 ns and limits the droop of V_DDA.
No static current: every stage is complementary, the level shifter is cross-coupled.
Ports: IN   VDD-domain logic, high = switch closed
       OUT  true output (NMOS gates), V_DDA when IN is high
       OUTB complement output (PMOS gates), 0 when IN is high
       X    early true level in the V_DDA domain (the shifter's node: falls first on the
            off edge, rises ahead of the on-edge delay; a few tens of fF of load allowed);
            the A driver's tells the supply selector a flip switch is coming
       VDDA driver supply (1.5 to 3.6 V); VDD control supply; VSS ground
Parameters: final-stage widths in units of 10 um, sized from the load
       NNO: OUT pull-down (off, fast), 10 um for each 1.3 pF of NMOS gate load
       NPO: OUT pull-up (on, slow), 10 um for each 5 pF
       NPB: OUTB pull-up (off, fast), 10 um for each 0.8 pF of PMOS gate load
       NNB: OUTB pull-down (on, slow), 10 um for each 8 pF
       NPD: pre-driver strength, in units of (2 um NMOS, 4 um PMOS), about one fifth of
            the final stage's gate width} 0 -385 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_IN lab=IN}
C {opin.sym} 0 80 0 0 {name=p_OUT lab=OUT}
C {opin.sym} 0 120 0 0 {name=p_OUTB lab=OUTB}
C {opin.sym} 0 160 0 0 {name=p_X lab=X}
C {iopin.sym} 0 200 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} 0 240 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 280 0 0 {name=p_VSS lab=VSS}
T {parameters (defaults in the symbol): NNO=1 NPO=1 NPB=1 NNB=1 NPD=1} 0 340 0 0 0.3 0.3 {}
T {input inverter in the VDD domain: minimum LV devices, it only drives the shifter's NMOS} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 165 0 0 {name=I1N
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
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
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 135 920 95 {lab=VDD}
C {lab_pin.sym} 920 95 0 1 {name=l5 lab=VDD}
N 920 195 920 235 {lab=INB}
C {lab_pin.sym} 920 235 0 1 {name=l6 lab=INB}
N 880 165 840 165 {lab=IN}
C {lab_pin.sym} 840 165 0 0 {name=l7 lab=IN}
N 920 165 1020 165 {lab=VDD}
C {lab_pin.sym} 1020 165 0 1 {name=l8 lab=VDD}
T {cross-coupled shifter: 20 um HV NMOS with only VDD (1.08 V at ss) on their gates must
overpower 1 um / 1 um HV PMOS with up to 3.6 V of drive} 500 355 0 0 0.3 0.3 {}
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
T {ON: true copy taken from XB, which falls fast on the on edge (XLN1 pulls it down)} 500 685 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 810 0 0 {name=B1N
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
N 600 780 600 740 {lab=ON}
C {lab_pin.sym} 600 740 0 1 {name=l25 lab=ON}
N 600 840 600 880 {lab=VSS}
C {lab_pin.sym} 600 880 0 1 {name=l26 lab=VSS}
N 560 810 520 810 {lab=XB}
C {lab_pin.sym} 520 810 0 0 {name=l27 lab=XB}
N 600 810 700 810 {lab=VSS}
C {lab_pin.sym} 700 810 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 810 0 0 {name=B1P
model=sg13_hv_pmos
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
N 920 780 920 740 {lab=VDDA}
C {lab_pin.sym} 920 740 0 1 {name=l29 lab=VDDA}
N 920 840 920 880 {lab=ON}
C {lab_pin.sym} 920 880 0 1 {name=l30 lab=ON}
N 880 810 840 810 {lab=XB}
C {lab_pin.sym} 840 810 0 0 {name=l31 lab=XB}
N 920 810 1020 810 {lab=VDDA}
C {lab_pin.sym} 1020 810 0 1 {name=l32 lab=VDDA}
T {delay chain for the on edge: two 1 um / 3 um inverters, ~1.5 ns a stage at 2.7 V: with the
NAND and pre-drivers it sets the break-before-make gap (1 to 5 ns)} 500 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1140 0 0 {name=D1N
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=3u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1110 600 1070 {lab=D1}
C {lab_pin.sym} 600 1070 0 1 {name=l33 lab=D1}
N 600 1170 600 1210 {lab=VSS}
C {lab_pin.sym} 600 1210 0 1 {name=l34 lab=VSS}
N 560 1140 520 1140 {lab=ON}
C {lab_pin.sym} 520 1140 0 0 {name=l35 lab=ON}
N 600 1140 700 1140 {lab=VSS}
C {lab_pin.sym} 700 1140 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1140 0 0 {name=D1P
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=3u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1110 920 1070 {lab=VDDA}
C {lab_pin.sym} 920 1070 0 1 {name=l37 lab=VDDA}
N 920 1170 920 1210 {lab=D1}
C {lab_pin.sym} 920 1210 0 1 {name=l38 lab=D1}
N 880 1140 840 1140 {lab=ON}
C {lab_pin.sym} 840 1140 0 0 {name=l39 lab=ON}
N 920 1140 1020 1140 {lab=VDDA}
C {lab_pin.sym} 1020 1140 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1140 0 0 {name=D2N
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=3u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1110 1240 1070 {lab=ON_D}
C {lab_pin.sym} 1240 1070 0 1 {name=l41 lab=ON_D}
N 1240 1170 1240 1210 {lab=VSS}
C {lab_pin.sym} 1240 1210 0 1 {name=l42 lab=VSS}
N 1200 1140 1160 1140 {lab=D1}
C {lab_pin.sym} 1160 1140 0 0 {name=l43 lab=D1}
N 1240 1140 1340 1140 {lab=VSS}
C {lab_pin.sym} 1340 1140 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1140 0 0 {name=D2P
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=3u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1110 1560 1070 {lab=VDDA}
C {lab_pin.sym} 1560 1070 0 1 {name=l45 lab=VDDA}
N 1560 1170 1560 1210 {lab=ON_D}
C {lab_pin.sym} 1560 1210 0 1 {name=l46 lab=ON_D}
N 1520 1140 1480 1140 {lab=D1}
C {lab_pin.sym} 1480 1140 0 0 {name=l47 lab=D1}
N 1560 1140 1660 1140 {lab=VDDA}
C {lab_pin.sym} 1660 1140 0 1 {name=l48 lab=VDDA}
T {NAND(X, ON_D): X falls fast on the off edge (XLN2), and its 8 um PMOS lifts NB at once;
the series NMOS (8 um) only act on the on edge} 500 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1470 0 0 {name=NA1
model=sg13_hv_nmos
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
N 600 1440 600 1400 {lab=NB}
C {lab_pin.sym} 600 1400 0 1 {name=l49 lab=NB}
N 600 1500 600 1540 {lab=NM}
C {lab_pin.sym} 600 1540 0 1 {name=l50 lab=NM}
N 560 1470 520 1470 {lab=X}
C {lab_pin.sym} 520 1470 0 0 {name=l51 lab=X}
N 600 1470 700 1470 {lab=VSS}
C {lab_pin.sym} 700 1470 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1470 0 0 {name=NA2
model=sg13_hv_nmos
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
N 920 1440 920 1400 {lab=NM}
C {lab_pin.sym} 920 1400 0 1 {name=l53 lab=NM}
N 920 1500 920 1540 {lab=VSS}
C {lab_pin.sym} 920 1540 0 1 {name=l54 lab=VSS}
N 880 1470 840 1470 {lab=ON_D}
C {lab_pin.sym} 840 1470 0 0 {name=l55 lab=ON_D}
N 920 1470 1020 1470 {lab=VSS}
C {lab_pin.sym} 1020 1470 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1470 0 0 {name=NA3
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
N 1240 1440 1240 1400 {lab=VDDA}
C {lab_pin.sym} 1240 1400 0 1 {name=l57 lab=VDDA}
N 1240 1500 1240 1540 {lab=NB}
C {lab_pin.sym} 1240 1540 0 1 {name=l58 lab=NB}
N 1200 1470 1160 1470 {lab=X}
C {lab_pin.sym} 1160 1470 0 0 {name=l59 lab=X}
N 1240 1470 1340 1470 {lab=VDDA}
C {lab_pin.sym} 1340 1470 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1470 0 0 {name=NA4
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
N 1560 1440 1560 1400 {lab=VDDA}
C {lab_pin.sym} 1560 1400 0 1 {name=l61 lab=VDDA}
N 1560 1500 1560 1540 {lab=NB}
C {lab_pin.sym} 1560 1540 0 1 {name=l62 lab=NB}
N 1520 1470 1480 1470 {lab=ON_D}
C {lab_pin.sym} 1480 1470 0 0 {name=l63 lab=ON_D}
N 1560 1470 1660 1470 {lab=VDDA}
C {lab_pin.sym} 1660 1470 0 1 {name=l64 lab=VDDA}
T {pre-drivers: N5 = AND (feeds the OUTB stage and the next pre-driver), N6 = NAND (feeds OUT)} 500 1660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1785 0 0 {name=P5N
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
N 600 1755 600 1715 {lab=N5}
C {lab_pin.sym} 600 1715 0 1 {name=l65 lab=N5}
N 600 1815 600 1855 {lab=VSS}
C {lab_pin.sym} 600 1855 0 1 {name=l66 lab=VSS}
N 560 1785 520 1785 {lab=NB}
C {lab_pin.sym} 520 1785 0 0 {name=l67 lab=NB}
N 600 1785 700 1785 {lab=VSS}
C {lab_pin.sym} 700 1785 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1785 0 0 {name=P5P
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
N 920 1755 920 1715 {lab=VDDA}
C {lab_pin.sym} 920 1715 0 1 {name=l69 lab=VDDA}
N 920 1815 920 1855 {lab=N5}
C {lab_pin.sym} 920 1855 0 1 {name=l70 lab=N5}
N 880 1785 840 1785 {lab=NB}
C {lab_pin.sym} 840 1785 0 0 {name=l71 lab=NB}
N 920 1785 1020 1785 {lab=VDDA}
C {lab_pin.sym} 1020 1785 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1785 0 0 {name=P6N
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
N 1240 1755 1240 1715 {lab=N6}
C {lab_pin.sym} 1240 1715 0 1 {name=l73 lab=N6}
N 1240 1815 1240 1855 {lab=VSS}
C {lab_pin.sym} 1240 1855 0 1 {name=l74 lab=VSS}
N 1200 1785 1160 1785 {lab=N5}
C {lab_pin.sym} 1160 1785 0 0 {name=l75 lab=N5}
N 1240 1785 1340 1785 {lab=VSS}
C {lab_pin.sym} 1340 1785 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1785 0 0 {name=P6P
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
N 1560 1755 1560 1715 {lab=VDDA}
C {lab_pin.sym} 1560 1715 0 1 {name=l77 lab=VDDA}
N 1560 1815 1560 1855 {lab=N6}
C {lab_pin.sym} 1560 1855 0 1 {name=l78 lab=N6}
N 1520 1785 1480 1785 {lab=N5}
C {lab_pin.sym} 1480 1785 0 0 {name=l79 lab=N5}
N 1560 1785 1660 1785 {lab=VDDA}
C {lab_pin.sym} 1660 1785 0 1 {name=l80 lab=VDDA}
T {final stage OUT: strong pull-down (off), weak pull-up (on); 10 um units, 2 fingers} 500 1975 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 2100 0 0 {name=ONN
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
N 600 2070 600 2030 {lab=OUT}
C {lab_pin.sym} 600 2030 0 1 {name=l81 lab=OUT}
N 600 2130 600 2170 {lab=VSS}
C {lab_pin.sym} 600 2170 0 1 {name=l82 lab=VSS}
N 560 2100 520 2100 {lab=N6}
C {lab_pin.sym} 520 2100 0 0 {name=l83 lab=N6}
N 600 2100 700 2100 {lab=VSS}
C {lab_pin.sym} 700 2100 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2100 0 0 {name=ONP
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
N 920 2070 920 2030 {lab=VDDA}
C {lab_pin.sym} 920 2030 0 1 {name=l85 lab=VDDA}
N 920 2130 920 2170 {lab=OUT}
C {lab_pin.sym} 920 2170 0 1 {name=l86 lab=OUT}
N 880 2100 840 2100 {lab=N6}
C {lab_pin.sym} 840 2100 0 0 {name=l87 lab=N6}
N 920 2100 1020 2100 {lab=VDDA}
C {lab_pin.sym} 1020 2100 0 1 {name=l88 lab=VDDA}
T {final stage OUTB: strong pull-up (off), weak pull-down (on)} 500 2290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 2415 0 0 {name=OBN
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
N 600 2385 600 2345 {lab=OUTB}
C {lab_pin.sym} 600 2345 0 1 {name=l89 lab=OUTB}
N 600 2445 600 2485 {lab=VSS}
C {lab_pin.sym} 600 2485 0 1 {name=l90 lab=VSS}
N 560 2415 520 2415 {lab=N5}
C {lab_pin.sym} 520 2415 0 0 {name=l91 lab=N5}
N 600 2415 700 2415 {lab=VSS}
C {lab_pin.sym} 700 2415 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2415 0 0 {name=OBP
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
N 920 2385 920 2345 {lab=VDDA}
C {lab_pin.sym} 920 2345 0 1 {name=l93 lab=VDDA}
N 920 2445 920 2485 {lab=OUTB}
C {lab_pin.sym} 920 2485 0 1 {name=l94 lab=OUTB}
N 880 2415 840 2415 {lab=N5}
C {lab_pin.sym} 840 2415 0 0 {name=l95 lab=N5}
N 920 2415 1020 2415 {lab=VDDA}
C {lab_pin.sym} 1020 2415 0 1 {name=l96 lab=VDDA}
