v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zcd_cmp: one side of the gated zero-crossing detector.
LX reaches the comparator through an HV NMOS pass gated by ZEN (VDD level): LX swings
-0.8 to 3.6 V, the pass hands on at most VDD - V_T; a matched dummy pass feeds the
reference input from ground. Two-stage comparator, LV devices, 1 uA + 1 uA only while
ZEN is high (switches at the current sources' drains, so the shared bias node is not
kicked when they close), none when low (outputs forced: ZC = 0).
Systematic offset nulled: stage 2 NMOS twice the load diode at equal current density.} 0 -220 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_LX lab=LX}
C {ipin.sym} 0 80 0 0 {name=p_ZEN lab=ZEN}
C {opin.sym} 0 120 0 0 {name=p_ZC lab=ZC}
C {iopin.sym} 0 160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} 0 240 0 0 {name=p_VBP lab=VBP}
T {enable complement} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 165 0 0 {name=IEP
model=sg13_lv_pmos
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
N 600 135 600 95 {lab=VDD}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=VDD}
N 600 195 600 235 {lab=ZENB}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=ZENB}
N 560 165 520 165 {lab=ZEN}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=ZEN}
N 600 165 700 165 {lab=VDD}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 165 0 0 {name=IEN
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 135 920 95 {lab=ZENB}
C {lab_pin.sym} 920 95 0 1 {name=l5 lab=ZENB}
N 920 195 920 235 {lab=VSS}
C {lab_pin.sym} 920 235 0 1 {name=l6 lab=VSS}
N 880 165 840 165 {lab=ZEN}
C {lab_pin.sym} 840 165 0 0 {name=l7 lab=ZEN}
N 920 165 1020 165 {lab=VSS}
C {lab_pin.sym} 1020 165 0 1 {name=l8 lab=VSS}
T {pass devices 2/0.45 um HV: ~20 kohm at V_GS = 1.2 V, with ~10 fF behind: 0.2 ns} 500 355 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 480 0 0 {name=PA
model=sg13_hv_nmos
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
N 600 450 600 410 {lab=LX}
C {lab_pin.sym} 600 410 0 1 {name=l9 lab=LX}
N 600 510 600 550 {lab=A}
C {lab_pin.sym} 600 550 0 1 {name=l10 lab=A}
N 560 480 520 480 {lab=ZEN}
C {lab_pin.sym} 520 480 0 0 {name=l11 lab=ZEN}
N 600 480 700 480 {lab=VSS}
C {lab_pin.sym} 700 480 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 480 0 0 {name=PB
model=sg13_hv_nmos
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
N 920 450 920 410 {lab=VSS}
C {lab_pin.sym} 920 410 0 1 {name=l13 lab=VSS}
N 920 510 920 550 {lab=B}
C {lab_pin.sym} 920 550 0 1 {name=l14 lab=B}
N 880 480 840 480 {lab=ZEN}
C {lab_pin.sym} 840 480 0 0 {name=l15 lab=ZEN}
N 920 480 1020 480 {lab=VSS}
C {lab_pin.sym} 1020 480 0 1 {name=l16 lab=VSS}
T {shunts hold both inputs at ground while disabled (a pass with its gate low still turns
on weakly when LX falls to -0.8 V); 1/0.45 um HV} 500 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 810 0 0 {name=SA
model=sg13_hv_nmos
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
N 600 780 600 740 {lab=A}
C {lab_pin.sym} 600 740 0 1 {name=l17 lab=A}
N 600 840 600 880 {lab=VSS}
C {lab_pin.sym} 600 880 0 1 {name=l18 lab=VSS}
N 560 810 520 810 {lab=ZENB}
C {lab_pin.sym} 520 810 0 0 {name=l19 lab=ZENB}
N 600 810 700 810 {lab=VSS}
C {lab_pin.sym} 700 810 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 810 0 0 {name=SB
model=sg13_hv_nmos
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
N 920 780 920 740 {lab=B}
C {lab_pin.sym} 920 740 0 1 {name=l21 lab=B}
N 920 840 920 880 {lab=VSS}
C {lab_pin.sym} 920 880 0 1 {name=l22 lab=VSS}
N 880 810 840 810 {lab=ZENB}
C {lab_pin.sym} 840 810 0 0 {name=l23 lab=ZENB}
N 920 810 1020 810 {lab=VSS}
C {lab_pin.sym} 1020 810 0 1 {name=l24 lab=VSS}
T {tail: 100 x the 1/1 um reference = 1 uA. The enable switch sits at its drain, not its
source: a source switch swung the source under the 870 fF of gate-source capacitance and
kicked the shared bias node VBP ~25 mV (half the current) for several us (bench zcd)} 500 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1155 0 0 {name=MT
model=sg13_lv_pmos
spiceprefix=X
w=100u
l=1u
ng=10
m=1
as=30p
ad=30p
ps=206u
pd=206u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1125 600 1085 {lab=VDD}
C {lab_pin.sym} 600 1085 0 1 {name=l25 lab=VDD}
N 600 1185 600 1225 {lab=ST}
C {lab_pin.sym} 600 1225 0 1 {name=l26 lab=ST}
N 560 1155 520 1155 {lab=VBP}
C {lab_pin.sym} 520 1155 0 0 {name=l27 lab=VBP}
N 600 1155 700 1155 {lab=VDD}
C {lab_pin.sym} 700 1155 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1155 0 0 {name=SWT
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=0.13u
ng=1
m=1
as=6p
ad=6p
ps=40.6u
pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1125 920 1085 {lab=ST}
C {lab_pin.sym} 920 1085 0 1 {name=l29 lab=ST}
N 920 1185 920 1225 {lab=TL}
C {lab_pin.sym} 920 1225 0 1 {name=l30 lab=TL}
N 880 1155 840 1155 {lab=ZENB}
C {lab_pin.sym} 840 1155 0 0 {name=l31 lab=ZENB}
N 920 1155 1020 1155 {lab=VDD}
C {lab_pin.sym} 1020 1155 0 1 {name=l32 lab=VDD}
T {input pair 8/0.5 um (weak inversion at 0.5 uA: gm ~ 14 uS each)} 500 1345 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1470 0 0 {name=M1
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1
as=2.4p
ad=2.4p
ps=16.6u
pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1440 600 1400 {lab=TL}
C {lab_pin.sym} 600 1400 0 1 {name=l33 lab=TL}
N 600 1500 600 1540 {lab=D1}
C {lab_pin.sym} 600 1540 0 1 {name=l34 lab=D1}
N 560 1470 520 1470 {lab=A}
C {lab_pin.sym} 520 1470 0 0 {name=l35 lab=A}
N 600 1470 700 1470 {lab=VDD}
C {lab_pin.sym} 700 1470 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1470 0 0 {name=M2
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1
as=2.4p
ad=2.4p
ps=16.6u
pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1440 920 1400 {lab=TL}
C {lab_pin.sym} 920 1400 0 1 {name=l37 lab=TL}
N 920 1500 920 1540 {lab=O1}
C {lab_pin.sym} 920 1540 0 1 {name=l38 lab=O1}
N 880 1470 840 1470 {lab=B}
C {lab_pin.sym} 840 1470 0 0 {name=l39 lab=B}
N 920 1470 1020 1470 {lab=VDD}
C {lab_pin.sym} 1020 1470 0 1 {name=l40 lab=VDD}
T {NMOS mirror load 2/0.5 um} 500 1660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1785 0 0 {name=M3
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1755 600 1715 {lab=D1}
C {lab_pin.sym} 600 1715 0 1 {name=l41 lab=D1}
N 600 1815 600 1855 {lab=VSS}
C {lab_pin.sym} 600 1855 0 1 {name=l42 lab=VSS}
N 560 1785 520 1785 {lab=D1}
C {lab_pin.sym} 520 1785 0 0 {name=l43 lab=D1}
N 600 1785 700 1785 {lab=VSS}
C {lab_pin.sym} 700 1785 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1785 0 0 {name=M4
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1755 920 1715 {lab=O1}
C {lab_pin.sym} 920 1715 0 1 {name=l45 lab=O1}
N 920 1815 920 1855 {lab=VSS}
C {lab_pin.sym} 920 1855 0 1 {name=l46 lab=VSS}
N 880 1785 840 1785 {lab=D1}
C {lab_pin.sym} 840 1785 0 0 {name=l47 lab=D1}
N 920 1785 1020 1785 {lab=VSS}
C {lab_pin.sym} 1020 1785 0 1 {name=l48 lab=VSS}
T {stage 2: NMOS 4/0.5 um (twice the load at twice its current) against a 1 uA source} 500 1975 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2100 0 0 {name=M6
model=sg13_lv_pmos
spiceprefix=X
w=100u
l=1u
ng=10
m=1
as=30p
ad=30p
ps=206u
pd=206u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 2070 600 2030 {lab=VDD}
C {lab_pin.sym} 600 2030 0 1 {name=l49 lab=VDD}
N 600 2130 600 2170 {lab=S2}
C {lab_pin.sym} 600 2170 0 1 {name=l50 lab=S2}
N 560 2100 520 2100 {lab=VBP}
C {lab_pin.sym} 520 2100 0 0 {name=l51 lab=VBP}
N 600 2100 700 2100 {lab=VDD}
C {lab_pin.sym} 700 2100 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=SW2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=0.13u
ng=1
m=1
as=6p
ad=6p
ps=40.6u
pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 2070 920 2030 {lab=S2}
C {lab_pin.sym} 920 2030 0 1 {name=l53 lab=S2}
N 920 2130 920 2170 {lab=O2}
C {lab_pin.sym} 920 2170 0 1 {name=l54 lab=O2}
N 880 2100 840 2100 {lab=ZENB}
C {lab_pin.sym} 840 2100 0 0 {name=l55 lab=ZENB}
N 920 2100 1020 2100 {lab=VDD}
C {lab_pin.sym} 1020 2100 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2100 0 0 {name=M5
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 2070 1240 2030 {lab=O2}
C {lab_pin.sym} 1240 2030 0 1 {name=l57 lab=O2}
N 1240 2130 1240 2170 {lab=VSS}
C {lab_pin.sym} 1240 2170 0 1 {name=l58 lab=VSS}
N 1200 2100 1160 2100 {lab=O1}
C {lab_pin.sym} 1160 2100 0 0 {name=l59 lab=O1}
N 1240 2100 1340 2100 {lab=VSS}
C {lab_pin.sym} 1340 2100 0 1 {name=l60 lab=VSS}
T {forced state while disabled: O1 low (stage 2 off), O2 high (ZC low)} 500 2290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2415 0 0 {name=F1
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 2385 600 2345 {lab=O1}
C {lab_pin.sym} 600 2345 0 1 {name=l61 lab=O1}
N 600 2445 600 2485 {lab=VSS}
C {lab_pin.sym} 600 2485 0 1 {name=l62 lab=VSS}
N 560 2415 520 2415 {lab=ZENB}
C {lab_pin.sym} 520 2415 0 0 {name=l63 lab=ZENB}
N 600 2415 700 2415 {lab=VSS}
C {lab_pin.sym} 700 2415 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2415 0 0 {name=F2
model=sg13_lv_pmos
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
N 920 2385 920 2345 {lab=VDD}
C {lab_pin.sym} 920 2345 0 1 {name=l65 lab=VDD}
N 920 2445 920 2485 {lab=O2}
C {lab_pin.sym} 920 2485 0 1 {name=l66 lab=O2}
N 880 2415 840 2415 {lab=ZEN}
C {lab_pin.sym} 840 2415 0 0 {name=l67 lab=ZEN}
N 920 2415 1020 2415 {lab=VDD}
C {lab_pin.sym} 1020 2415 0 1 {name=l68 lab=VDD}
T {output: three inverters (ZC = not O2), the last drives the sequencer's gate} 500 2605 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2730 0 0 {name=I1P
model=sg13_lv_pmos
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
N 600 2700 600 2660 {lab=VDD}
C {lab_pin.sym} 600 2660 0 1 {name=l69 lab=VDD}
N 600 2760 600 2800 {lab=R1}
C {lab_pin.sym} 600 2800 0 1 {name=l70 lab=R1}
N 560 2730 520 2730 {lab=O2}
C {lab_pin.sym} 520 2730 0 0 {name=l71 lab=O2}
N 600 2730 700 2730 {lab=VDD}
C {lab_pin.sym} 700 2730 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2730 0 0 {name=I1N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 2700 920 2660 {lab=R1}
C {lab_pin.sym} 920 2660 0 1 {name=l73 lab=R1}
N 920 2760 920 2800 {lab=VSS}
C {lab_pin.sym} 920 2800 0 1 {name=l74 lab=VSS}
N 880 2730 840 2730 {lab=O2}
C {lab_pin.sym} 840 2730 0 0 {name=l75 lab=O2}
N 920 2730 1020 2730 {lab=VSS}
C {lab_pin.sym} 1020 2730 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 2730 0 0 {name=I2P
model=sg13_lv_pmos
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
N 1240 2700 1240 2660 {lab=VDD}
C {lab_pin.sym} 1240 2660 0 1 {name=l77 lab=VDD}
N 1240 2760 1240 2800 {lab=R2}
C {lab_pin.sym} 1240 2800 0 1 {name=l78 lab=R2}
N 1200 2730 1160 2730 {lab=R1}
C {lab_pin.sym} 1160 2730 0 0 {name=l79 lab=R1}
N 1240 2730 1340 2730 {lab=VDD}
C {lab_pin.sym} 1340 2730 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2730 0 0 {name=I2N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 2700 1560 2660 {lab=R2}
C {lab_pin.sym} 1560 2660 0 1 {name=l81 lab=R2}
N 1560 2760 1560 2800 {lab=VSS}
C {lab_pin.sym} 1560 2800 0 1 {name=l82 lab=VSS}
N 1520 2730 1480 2730 {lab=R1}
C {lab_pin.sym} 1480 2730 0 0 {name=l83 lab=R1}
N 1560 2730 1660 2730 {lab=VSS}
C {lab_pin.sym} 1660 2730 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 2730 0 0 {name=I3P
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
N 1880 2700 1880 2660 {lab=VDD}
C {lab_pin.sym} 1880 2660 0 1 {name=l85 lab=VDD}
N 1880 2760 1880 2800 {lab=ZC}
C {lab_pin.sym} 1880 2800 0 1 {name=l86 lab=ZC}
N 1840 2730 1800 2730 {lab=R2}
C {lab_pin.sym} 1800 2730 0 0 {name=l87 lab=R2}
N 1880 2730 1980 2730 {lab=VDD}
C {lab_pin.sym} 1980 2730 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 2730 0 0 {name=I3N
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
N 2200 2700 2200 2660 {lab=ZC}
C {lab_pin.sym} 2200 2660 0 1 {name=l89 lab=ZC}
N 2200 2760 2200 2800 {lab=VSS}
C {lab_pin.sym} 2200 2800 0 1 {name=l90 lab=VSS}
N 2160 2730 2120 2730 {lab=R2}
C {lab_pin.sym} 2120 2730 0 0 {name=l91 lab=R2}
N 2200 2730 2300 2730 {lab=VSS}
C {lab_pin.sym} 2300 2730 0 1 {name=l92 lab=VSS}
