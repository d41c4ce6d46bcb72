v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {maxsel: V_H = max(PT_P, PT_N) and V_DDA = max(V_H, VS).
V_H comes from two cross-coupled PMOS. V_DDA comes from one latch that closes exactly one
of two selector PMOS with full drive (design review DR-2: a plain cross-coupled pair leaves
V_DDA unfed while V_H and VS are within |V_tp|). A weak cross-coupled pair beside them
starts V_DDA up from nothing and catches differences beyond |V_tp|.
The latch is set and reset by two common-gate comparators, each armed only in the state it
can leave: in state VS side A watches for V_H > VS + 15 mV; in state V_H side B watches for
VS > V_H + 15 mV. Each trips on an exponentially growing current (fast in its own
direction) and the 2 x 15 mV between the two trip points is the hysteresis. Both selector
gates come from the latch, so one switch is always closed (an earlier single comparator
left both half-open for ~0.5 us while V_H and VS were close).
HOLD (high from just before the flip/energize switches close until they open) opens the V_H
selector switch ~30 ns after it rises and gives it back at once when it falls. While A is
closed V_H only falls (energize, flip), faster than a nA comparator follows: V_DDA would
follow V_H down into the transducer. The decap holds V_DDA meanwhile (independent of VS,
which may be 1.5 V). HOLD also raises side B's currents five-fold, so that the latch has
moved to VS by the time HOLD falls if V_H ended below VS.
Ports: PT_P, PT_N  transducer terminals
       VS    storage node
       HOLD  V_DDA-domain logic, high while the flip/energize switches are closed (the A
             driver's early level)
       VH    output, max(PT_P, PT_N)
       VDDA  output, max(V_H, VS); the decap sits outside (cell decap)
       VSS   ground
       IB    bias input: the bias block sinks 10 nA from this pin
Current (HOLD low): 10 nA (IB) + 2.5 nA (NMOS bias) from V_DDA, ~4 nA from VS, ~4 nA
from V_H, plus the armed comparator's output, at most ~6 nA: 26 nA measured (bench maxsel).
While HOLD is high (~10 us a half period) side B draws ~30 nA more (~0.1 nA mean).} 0 -490 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_PT_P lab=PT_P}
C {iopin.sym} 0 80 0 0 {name=p_PT_N lab=PT_N}
C {iopin.sym} 0 120 0 0 {name=p_VS lab=VS}
C {ipin.sym} 0 160 0 0 {name=p_HOLD lab=HOLD}
C {opin.sym} 0 200 0 0 {name=p_VH lab=VH}
C {opin.sym} 0 240 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} 0 280 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} 0 320 0 0 {name=p_IB lab=IB}
T {--- V_H: cross-coupled pair, 1000 um each (6.6 ohm at V_sg 2.5 V): on the A turn-on edge
it carries ~5 mA of gate charge from C_P towards V_DDA with < 50 mV drop} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 180 0 0 {name=H1
model=sg13_hv_pmos
spiceprefix=X
w=1000u
l=0.45u
ng=50
m=1
as=196p
ad=190p
ps=1060u
pd=1019u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 150 600 110 {lab=PT_P}
C {lab_pin.sym} 600 110 0 1 {name=l1 lab=PT_P}
N 600 210 600 250 {lab=VH}
C {lab_pin.sym} 600 250 0 1 {name=l2 lab=VH}
N 560 180 520 180 {lab=PT_N}
C {lab_pin.sym} 520 180 0 0 {name=l3 lab=PT_N}
N 600 180 700 180 {lab=VH}
C {lab_pin.sym} 700 180 0 1 {name=l4 lab=VH}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 180 0 0 {name=H2
model=sg13_hv_pmos
spiceprefix=X
w=1000u
l=0.45u
ng=50
m=1
as=196p
ad=190p
ps=1060u
pd=1019u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 150 920 110 {lab=PT_N}
C {lab_pin.sym} 920 110 0 1 {name=l5 lab=PT_N}
N 920 210 920 250 {lab=VH}
C {lab_pin.sym} 920 250 0 1 {name=l6 lab=VH}
N 880 180 840 180 {lab=PT_P}
C {lab_pin.sym} 840 180 0 0 {name=l7 lab=PT_P}
N 920 180 1020 180 {lab=VH}
C {lab_pin.sym} 1020 180 0 1 {name=l8 lab=VH}
T {--- selector switches with full drive, 1000 um each, as above} 500 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 495 0 0 {name=SH
model=sg13_hv_pmos
spiceprefix=X
w=1000u
l=0.45u
ng=50
m=1
as=196p
ad=190p
ps=1060u
pd=1019u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 465 600 425 {lab=VH}
C {lab_pin.sym} 600 425 0 1 {name=l9 lab=VH}
N 600 525 600 565 {lab=VDDA}
C {lab_pin.sym} 600 565 0 1 {name=l10 lab=VDDA}
N 560 495 520 495 {lab=G1}
C {lab_pin.sym} 520 495 0 0 {name=l11 lab=G1}
N 600 495 700 495 {lab=VDDA}
C {lab_pin.sym} 700 495 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 495 0 0 {name=SS
model=sg13_hv_pmos
spiceprefix=X
w=1000u
l=0.45u
ng=50
m=1
as=196p
ad=190p
ps=1060u
pd=1019u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 465 920 425 {lab=VS}
C {lab_pin.sym} 920 425 0 1 {name=l13 lab=VS}
N 920 525 920 565 {lab=VDDA}
C {lab_pin.sym} 920 565 0 1 {name=l14 lab=VDDA}
N 880 495 840 495 {lab=G2}
C {lab_pin.sym} 840 495 0 0 {name=l15 lab=G2}
N 920 495 1020 495 {lab=VDDA}
C {lab_pin.sym} 1020 495 0 1 {name=l16 lab=VDDA}
T {--- weak cross-coupled pair: start-up and large differences only; 4 um} 500 685 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 810 0 0 {name=WH
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 780 600 740 {lab=VH}
C {lab_pin.sym} 600 740 0 1 {name=l17 lab=VH}
N 600 840 600 880 {lab=VDDA}
C {lab_pin.sym} 600 880 0 1 {name=l18 lab=VDDA}
N 560 810 520 810 {lab=VS}
C {lab_pin.sym} 520 810 0 0 {name=l19 lab=VS}
N 600 810 700 810 {lab=VDDA}
C {lab_pin.sym} 700 810 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 810 0 0 {name=WS
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 780 920 740 {lab=VS}
C {lab_pin.sym} 920 740 0 1 {name=l21 lab=VS}
N 920 840 920 880 {lab=VDDA}
C {lab_pin.sym} 920 880 0 1 {name=l22 lab=VDDA}
N 880 810 840 810 {lab=VH}
C {lab_pin.sym} 840 810 0 0 {name=l23 lab=VH}
N 920 810 1020 810 {lab=VDDA}
C {lab_pin.sym} 1020 810 0 1 {name=l24 lab=VDDA}
T {--- bias: 10 nA sunk from IB through a PMOS diode; a 1/4 copy (1 um / 40 um) into an NMOS
diode gives NBI at 2.5 nA; long channels keep all bias devices in weak inversion} 500 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1140 0 0 {name=B0
model=sg13_hv_pmos
spiceprefix=X
w=1u
l=10u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1110 600 1070 {lab=VDDA}
C {lab_pin.sym} 600 1070 0 1 {name=l25 lab=VDDA}
N 600 1170 600 1210 {lab=IB}
C {lab_pin.sym} 600 1210 0 1 {name=l26 lab=IB}
N 560 1140 520 1140 {lab=IB}
C {lab_pin.sym} 520 1140 0 0 {name=l27 lab=IB}
N 600 1140 700 1140 {lab=VDDA}
C {lab_pin.sym} 700 1140 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1140 0 0 {name=B1
model=sg13_hv_pmos
spiceprefix=X
w=1u
l=40u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1110 920 1070 {lab=VDDA}
C {lab_pin.sym} 920 1070 0 1 {name=l29 lab=VDDA}
N 920 1170 920 1210 {lab=NBI}
C {lab_pin.sym} 920 1210 0 1 {name=l30 lab=NBI}
N 880 1140 840 1140 {lab=IB}
C {lab_pin.sym} 840 1140 0 0 {name=l31 lab=IB}
N 920 1140 1020 1140 {lab=VDDA}
C {lab_pin.sym} 1020 1140 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1140 0 0 {name=B2
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=10u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1110 1240 1070 {lab=NBI}
C {lab_pin.sym} 1240 1070 0 1 {name=l33 lab=NBI}
N 1240 1170 1240 1210 {lab=VSS}
C {lab_pin.sym} 1240 1210 0 1 {name=l34 lab=VSS}
N 1200 1140 1160 1140 {lab=NBI}
C {lab_pin.sym} 1160 1140 0 0 {name=l35 lab=NBI}
N 1240 1140 1340 1140 {lab=VSS}
C {lab_pin.sym} 1340 1140 0 1 {name=l36 lab=VSS}
T {--- side A (sets the latch: V_H > VS). XCB, a diode on VS at ~4 nA, sets BG; XCA on V_H
shares BG and drives OA against a 1.5x sink: OA rises once V_H > VS + nU_T ln 1.5
(~15 mV).
2 um / 4 um each, in its own well at its own source, so body effect cancels. VS is quiet,
so BG's 75 fF need not move. XAS arms the side (closed while VS is chosen); XFA holds OA
low while V_H is chosen.} 500 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1530 0 0 {name=CB
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=4u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1500 600 1460 {lab=VS}
C {lab_pin.sym} 600 1460 0 1 {name=l37 lab=VS}
N 600 1560 600 1600 {lab=BG}
C {lab_pin.sym} 600 1600 0 1 {name=l38 lab=BG}
N 560 1530 520 1530 {lab=BG}
C {lab_pin.sym} 520 1530 0 0 {name=l39 lab=BG}
N 600 1530 700 1530 {lab=VS}
C {lab_pin.sym} 700 1530 0 1 {name=l40 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1530 0 0 {name=B3
model=sg13_hv_nmos
spiceprefix=X
w=1.5u
l=10u
ng=1
m=1
as=0.45p
ad=0.45p
ps=3.6u
pd=3.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1500 920 1460 {lab=BG}
C {lab_pin.sym} 920 1460 0 1 {name=l41 lab=BG}
N 920 1560 920 1600 {lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l42 lab=VSS}
N 880 1530 840 1530 {lab=NBI}
C {lab_pin.sym} 840 1530 0 0 {name=l43 lab=NBI}
N 920 1530 1020 1530 {lab=VSS}
C {lab_pin.sym} 1020 1530 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1530 0 0 {name=AS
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
N 1240 1500 1240 1460 {lab=VH}
C {lab_pin.sym} 1240 1460 0 1 {name=l45 lab=VH}
N 1240 1560 1240 1600 {lab=SA}
C {lab_pin.sym} 1240 1600 0 1 {name=l46 lab=SA}
N 1200 1530 1160 1530 {lab=QD}
C {lab_pin.sym} 1160 1530 0 0 {name=l47 lab=QD}
N 1240 1530 1340 1530 {lab=VH}
C {lab_pin.sym} 1340 1530 0 1 {name=l48 lab=VH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1530 0 0 {name=CA
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=4u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1500 1560 1460 {lab=SA}
C {lab_pin.sym} 1560 1460 0 1 {name=l49 lab=SA}
N 1560 1560 1560 1600 {lab=OA}
C {lab_pin.sym} 1560 1600 0 1 {name=l50 lab=OA}
N 1520 1530 1480 1530 {lab=BG}
C {lab_pin.sym} 1480 1530 0 0 {name=l51 lab=BG}
N 1560 1530 1660 1530 {lab=SA}
C {lab_pin.sym} 1660 1530 0 1 {name=l52 lab=SA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1530 0 0 {name=B4
model=sg13_hv_nmos
spiceprefix=X
w=2.25u
l=10u
ng=1
m=1
as=0.675p
ad=0.675p
ps=5.1u
pd=5.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 1500 1880 1460 {lab=OA}
C {lab_pin.sym} 1880 1460 0 1 {name=l53 lab=OA}
N 1880 1560 1880 1600 {lab=VSS}
C {lab_pin.sym} 1880 1600 0 1 {name=l54 lab=VSS}
N 1840 1530 1800 1530 {lab=NBI}
C {lab_pin.sym} 1800 1530 0 0 {name=l55 lab=NBI}
N 1880 1530 1980 1530 {lab=VSS}
C {lab_pin.sym} 1980 1530 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1530 0 0 {name=FA
model=sg13_hv_nmos
spiceprefix=X
w=0.5u
l=0.45u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 1500 2200 1460 {lab=OA}
C {lab_pin.sym} 2200 1460 0 1 {name=l57 lab=OA}
N 2200 1560 2200 1600 {lab=VSS}
C {lab_pin.sym} 2200 1600 0 1 {name=l58 lab=VSS}
N 2160 1530 2120 1530 {lab=QD}
C {lab_pin.sym} 2120 1530 0 0 {name=l59 lab=QD}
N 2200 1530 2300 1530 {lab=VSS}
C {lab_pin.sym} 2300 1530 0 1 {name=l60 lab=VSS}
T {--- side B (resets the latch: VS > V_H), the mirror image. Its diode sits on V_H, which
moves: 1 um / 2 um devices (BH ~20 fF) let ~4 nA follow 58 mV/us with ~10 mV lag.} 500 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1860 0 0 {name=CD
model=sg13_hv_pmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1830 600 1790 {lab=VH}
C {lab_pin.sym} 600 1790 0 1 {name=l61 lab=VH}
N 600 1890 600 1930 {lab=BH}
C {lab_pin.sym} 600 1930 0 1 {name=l62 lab=BH}
N 560 1860 520 1860 {lab=BH}
C {lab_pin.sym} 520 1860 0 0 {name=l63 lab=BH}
N 600 1860 700 1860 {lab=VH}
C {lab_pin.sym} 700 1860 0 1 {name=l64 lab=VH}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1860 0 0 {name=B5
model=sg13_hv_nmos
spiceprefix=X
w=1.5u
l=10u
ng=1
m=1
as=0.45p
ad=0.45p
ps=3.6u
pd=3.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1830 920 1790 {lab=BH}
C {lab_pin.sym} 920 1790 0 1 {name=l65 lab=BH}
N 920 1890 920 1930 {lab=VSS}
C {lab_pin.sym} 920 1930 0 1 {name=l66 lab=VSS}
N 880 1860 840 1860 {lab=NBI}
C {lab_pin.sym} 840 1860 0 0 {name=l67 lab=NBI}
N 920 1860 1020 1860 {lab=VSS}
C {lab_pin.sym} 1020 1860 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1860 0 0 {name=BS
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
N 1240 1830 1240 1790 {lab=VS}
C {lab_pin.sym} 1240 1790 0 1 {name=l69 lab=VS}
N 1240 1890 1240 1930 {lab=SB}
C {lab_pin.sym} 1240 1930 0 1 {name=l70 lab=SB}
N 1200 1860 1160 1860 {lab=QN}
C {lab_pin.sym} 1160 1860 0 0 {name=l71 lab=QN}
N 1240 1860 1340 1860 {lab=VS}
C {lab_pin.sym} 1340 1860 0 1 {name=l72 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1860 0 0 {name=CE
model=sg13_hv_pmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1
as=0.3p
ad=0.3p
ps=2.6u
pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1830 1560 1790 {lab=SB}
C {lab_pin.sym} 1560 1790 0 1 {name=l73 lab=SB}
N 1560 1890 1560 1930 {lab=OB}
C {lab_pin.sym} 1560 1930 0 1 {name=l74 lab=OB}
N 1520 1860 1480 1860 {lab=BH}
C {lab_pin.sym} 1480 1860 0 0 {name=l75 lab=BH}
N 1560 1860 1660 1860 {lab=SB}
C {lab_pin.sym} 1660 1860 0 1 {name=l76 lab=SB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1860 0 0 {name=B6
model=sg13_hv_nmos
spiceprefix=X
w=2.25u
l=10u
ng=1
m=1
as=0.675p
ad=0.675p
ps=5.1u
pd=5.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 1830 1880 1790 {lab=OB}
C {lab_pin.sym} 1880 1790 0 1 {name=l77 lab=OB}
N 1880 1890 1880 1930 {lab=VSS}
C {lab_pin.sym} 1880 1930 0 1 {name=l78 lab=VSS}
N 1840 1860 1800 1860 {lab=NBI}
C {lab_pin.sym} 1800 1860 0 0 {name=l79 lab=NBI}
N 1880 1860 1980 1860 {lab=VSS}
C {lab_pin.sym} 1980 1860 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1860 0 0 {name=FB
model=sg13_hv_nmos
spiceprefix=X
w=0.5u
l=0.45u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 1830 2200 1790 {lab=OB}
C {lab_pin.sym} 2200 1790 0 1 {name=l81 lab=OB}
N 2200 1890 2200 1930 {lab=VSS}
C {lab_pin.sym} 2200 1930 0 1 {name=l82 lab=VSS}
N 2160 1860 2120 1860 {lab=QN}
C {lab_pin.sym} 2120 1860 0 0 {name=l83 lab=QN}
N 2200 1860 2300 1860 {lab=VSS}
C {lab_pin.sym} 2300 1860 0 1 {name=l84 lab=VSS}
T {HOLD boost of side B, same 1 : 1.5 ratio, ~5x (the 1 um legs carry ~1/4 of their W/L
share): V_H falls up to ~0.6 V/us in an energize or a flip; 1 um channels keep the legs'
gate load on NBI small (~20 fF)
(each leg has its own switch: a shared one let BH leak ~9 nA into OB through the legs)} 500 2050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 2220 0 0 {name=B7
model=sg13_hv_nmos
spiceprefix=X
w=1.5u
l=1u
ng=1
m=1
as=0.45p
ad=0.45p
ps=3.6u
pd=3.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 2190 600 2150 {lab=BH}
C {lab_pin.sym} 600 2150 0 1 {name=l85 lab=BH}
N 600 2250 600 2290 {lab=HB1}
C {lab_pin.sym} 600 2290 0 1 {name=l86 lab=HB1}
N 560 2220 520 2220 {lab=NBI}
C {lab_pin.sym} 520 2220 0 0 {name=l87 lab=NBI}
N 600 2220 700 2220 {lab=VSS}
C {lab_pin.sym} 700 2220 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2220 0 0 {name=HB1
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
N 920 2190 920 2150 {lab=HB1}
C {lab_pin.sym} 920 2150 0 1 {name=l89 lab=HB1}
N 920 2250 920 2290 {lab=VSS}
C {lab_pin.sym} 920 2290 0 1 {name=l90 lab=VSS}
N 880 2220 840 2220 {lab=HOLD}
C {lab_pin.sym} 840 2220 0 0 {name=l91 lab=HOLD}
N 920 2220 1020 2220 {lab=VSS}
C {lab_pin.sym} 1020 2220 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 2220 0 0 {name=B8
model=sg13_hv_nmos
spiceprefix=X
w=2.25u
l=1u
ng=1
m=1
as=0.675p
ad=0.675p
ps=5.1u
pd=5.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 2190 1240 2150 {lab=OB}
C {lab_pin.sym} 1240 2150 0 1 {name=l93 lab=OB}
N 1240 2250 1240 2290 {lab=HB2}
C {lab_pin.sym} 1240 2290 0 1 {name=l94 lab=HB2}
N 1200 2220 1160 2220 {lab=NBI}
C {lab_pin.sym} 1160 2220 0 0 {name=l95 lab=NBI}
N 1240 2220 1340 2220 {lab=VSS}
C {lab_pin.sym} 1340 2220 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 2220 0 0 {name=HB2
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
N 1560 2190 1560 2150 {lab=HB2}
C {lab_pin.sym} 1560 2150 0 1 {name=l97 lab=HB2}
N 1560 2250 1560 2290 {lab=VSS}
C {lab_pin.sym} 1560 2290 0 1 {name=l98 lab=VSS}
N 1520 2220 1480 2220 {lab=HOLD}
C {lab_pin.sym} 1480 2220 0 0 {name=l99 lab=HOLD}
N 1560 2220 1660 2220 {lab=VSS}
C {lab_pin.sym} 1660 2220 0 1 {name=l100 lab=VSS}
T {--- latch, Q high = V_H chosen: OA and OB are squared by inverters with a low threshold
(~0.7 V: 1 um / 0.45 um NMOS, 0.3 um / 2 um PMOS; OA and OB need move only ~0.7 V) into
active-low set and reset of a NAND latch. A latch overpowered by a slowly rising set
transistor stalled half-way, held there by its own disarming (bench maxsel, part 3a),
hence full-swing gates here.} 500 2410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 2595 0 0 {name=SIP
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=2u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 2565 600 2525 {lab=VDDA}
C {lab_pin.sym} 600 2525 0 1 {name=l101 lab=VDDA}
N 600 2625 600 2665 {lab=SN}
C {lab_pin.sym} 600 2665 0 1 {name=l102 lab=SN}
N 560 2595 520 2595 {lab=OA}
C {lab_pin.sym} 520 2595 0 0 {name=l103 lab=OA}
N 600 2595 700 2595 {lab=VDDA}
C {lab_pin.sym} 700 2595 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2595 0 0 {name=SIN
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
N 920 2565 920 2525 {lab=SN}
C {lab_pin.sym} 920 2525 0 1 {name=l105 lab=SN}
N 920 2625 920 2665 {lab=VSS}
C {lab_pin.sym} 920 2665 0 1 {name=l106 lab=VSS}
N 880 2595 840 2595 {lab=OA}
C {lab_pin.sym} 840 2595 0 0 {name=l107 lab=OA}
N 920 2595 1020 2595 {lab=VSS}
C {lab_pin.sym} 1020 2595 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 2595 0 0 {name=RIP
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=2u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 2565 1240 2525 {lab=VDDA}
C {lab_pin.sym} 1240 2525 0 1 {name=l109 lab=VDDA}
N 1240 2625 1240 2665 {lab=RN}
C {lab_pin.sym} 1240 2665 0 1 {name=l110 lab=RN}
N 1200 2595 1160 2595 {lab=OB}
C {lab_pin.sym} 1160 2595 0 0 {name=l111 lab=OB}
N 1240 2595 1340 2595 {lab=VDDA}
C {lab_pin.sym} 1340 2595 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 2595 0 0 {name=RIN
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
N 1560 2565 1560 2525 {lab=RN}
C {lab_pin.sym} 1560 2525 0 1 {name=l113 lab=RN}
N 1560 2625 1560 2665 {lab=VSS}
C {lab_pin.sym} 1560 2665 0 1 {name=l114 lab=VSS}
N 1520 2595 1480 2595 {lab=OB}
C {lab_pin.sym} 1480 2595 0 0 {name=l115 lab=OB}
N 1560 2595 1660 2595 {lab=VSS}
C {lab_pin.sym} 1660 2595 0 1 {name=l116 lab=VSS}
T {Q = NAND(SN, QB), QB = NAND(RN, Q); 0.5 um / 2 um devices: a slower flip (with 0.45 um ones
ngspice stopped with "timestep too small" as the latch flipped)} 500 2785 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 2925 0 0 {name=LQ1
model=sg13_hv_pmos
spiceprefix=X
w=0.5u
l=2u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 2895 600 2855 {lab=VDDA}
C {lab_pin.sym} 600 2855 0 1 {name=l117 lab=VDDA}
N 600 2955 600 2995 {lab=Q}
C {lab_pin.sym} 600 2995 0 1 {name=l118 lab=Q}
N 560 2925 520 2925 {lab=SN}
C {lab_pin.sym} 520 2925 0 0 {name=l119 lab=SN}
N 600 2925 700 2925 {lab=VDDA}
C {lab_pin.sym} 700 2925 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2925 0 0 {name=LQ2
model=sg13_hv_pmos
spiceprefix=X
w=0.5u
l=2u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 2895 920 2855 {lab=VDDA}
C {lab_pin.sym} 920 2855 0 1 {name=l121 lab=VDDA}
N 920 2955 920 2995 {lab=Q}
C {lab_pin.sym} 920 2995 0 1 {name=l122 lab=Q}
N 880 2925 840 2925 {lab=QB}
C {lab_pin.sym} 840 2925 0 0 {name=l123 lab=QB}
N 920 2925 1020 2925 {lab=VDDA}
C {lab_pin.sym} 1020 2925 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 2925 0 0 {name=LQ3
model=sg13_hv_nmos
spiceprefix=X
w=0.5u
l=2u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 2895 1240 2855 {lab=Q}
C {lab_pin.sym} 1240 2855 0 1 {name=l125 lab=Q}
N 1240 2955 1240 2995 {lab=LQM}
C {lab_pin.sym} 1240 2995 0 1 {name=l126 lab=LQM}
N 1200 2925 1160 2925 {lab=SN}
C {lab_pin.sym} 1160 2925 0 0 {name=l127 lab=SN}
N 1240 2925 1340 2925 {lab=VSS}
C {lab_pin.sym} 1340 2925 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 2925 0 0 {name=LQ4
model=sg13_hv_nmos
spiceprefix=X
w=0.5u
l=2u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 2895 1560 2855 {lab=LQM}
C {lab_pin.sym} 1560 2855 0 1 {name=l129 lab=LQM}
N 1560 2955 1560 2995 {lab=VSS}
C {lab_pin.sym} 1560 2995 0 1 {name=l130 lab=VSS}
N 1520 2925 1480 2925 {lab=QB}
C {lab_pin.sym} 1480 2925 0 0 {name=l131 lab=QB}
N 1560 2925 1660 2925 {lab=VSS}
C {lab_pin.sym} 1660 2925 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 2925 0 0 {name=LB1
model=sg13_hv_pmos
spiceprefix=X
w=0.5u
l=2u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 2895 1880 2855 {lab=VDDA}
C {lab_pin.sym} 1880 2855 0 1 {name=l133 lab=VDDA}
N 1880 2955 1880 2995 {lab=QB}
C {lab_pin.sym} 1880 2995 0 1 {name=l134 lab=QB}
N 1840 2925 1800 2925 {lab=RN}
C {lab_pin.sym} 1800 2925 0 0 {name=l135 lab=RN}
N 1880 2925 1980 2925 {lab=VDDA}
C {lab_pin.sym} 1980 2925 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 2925 0 0 {name=LB2
model=sg13_hv_pmos
spiceprefix=X
w=0.5u
l=2u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 2895 2200 2855 {lab=VDDA}
C {lab_pin.sym} 2200 2855 0 1 {name=l137 lab=VDDA}
N 2200 2955 2200 2995 {lab=QB}
C {lab_pin.sym} 2200 2995 0 1 {name=l138 lab=QB}
N 2160 2925 2120 2925 {lab=Q}
C {lab_pin.sym} 2120 2925 0 0 {name=l139 lab=Q}
N 2200 2925 2300 2925 {lab=VDDA}
C {lab_pin.sym} 2300 2925 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 3165 0 0 {name=LB3
model=sg13_hv_nmos
spiceprefix=X
w=0.5u
l=2u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 3135 600 3095 {lab=QB}
C {lab_pin.sym} 600 3095 0 1 {name=l141 lab=QB}
N 600 3195 600 3235 {lab=LBM}
C {lab_pin.sym} 600 3235 0 1 {name=l142 lab=LBM}
N 560 3165 520 3165 {lab=RN}
C {lab_pin.sym} 520 3165 0 0 {name=l143 lab=RN}
N 600 3165 700 3165 {lab=VSS}
C {lab_pin.sym} 700 3165 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3165 0 0 {name=LB4
model=sg13_hv_nmos
spiceprefix=X
w=0.5u
l=2u
ng=1
m=1
as=0.15p
ad=0.15p
ps=1.6u
pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 3135 920 3095 {lab=LBM}
C {lab_pin.sym} 920 3095 0 1 {name=l145 lab=LBM}
N 920 3195 920 3235 {lab=VSS}
C {lab_pin.sym} 920 3235 0 1 {name=l146 lab=VSS}
N 880 3165 840 3165 {lab=Q}
C {lab_pin.sym} 840 3165 0 0 {name=l147 lab=Q}
N 920 3165 1020 3165 {lab=VSS}
C {lab_pin.sym} 1020 3165 0 1 {name=l148 lab=VSS}
T {buffers: QN, QD (~90 fF of driver gates each, ~2 ns with 2 um / 1 um devices)} 500 3355 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 3480 0 0 {name=Q1N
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
N 600 3450 600 3410 {lab=QN}
C {lab_pin.sym} 600 3410 0 1 {name=l149 lab=QN}
N 600 3510 600 3550 {lab=VSS}
C {lab_pin.sym} 600 3550 0 1 {name=l150 lab=VSS}
N 560 3480 520 3480 {lab=Q}
C {lab_pin.sym} 520 3480 0 0 {name=l151 lab=Q}
N 600 3480 700 3480 {lab=VSS}
C {lab_pin.sym} 700 3480 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3480 0 0 {name=Q1P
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
N 920 3450 920 3410 {lab=VDDA}
C {lab_pin.sym} 920 3410 0 1 {name=l153 lab=VDDA}
N 920 3510 920 3550 {lab=QN}
C {lab_pin.sym} 920 3550 0 1 {name=l154 lab=QN}
N 880 3480 840 3480 {lab=Q}
C {lab_pin.sym} 840 3480 0 0 {name=l155 lab=Q}
N 920 3480 1020 3480 {lab=VDDA}
C {lab_pin.sym} 1020 3480 0 1 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 3480 0 0 {name=Q2N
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
N 1240 3450 1240 3410 {lab=QD}
C {lab_pin.sym} 1240 3410 0 1 {name=l157 lab=QD}
N 1240 3510 1240 3550 {lab=VSS}
C {lab_pin.sym} 1240 3550 0 1 {name=l158 lab=VSS}
N 1200 3480 1160 3480 {lab=QN}
C {lab_pin.sym} 1160 3480 0 0 {name=l159 lab=QN}
N 1240 3480 1340 3480 {lab=VSS}
C {lab_pin.sym} 1340 3480 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 3480 0 0 {name=Q2P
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
N 1560 3450 1560 3410 {lab=VDDA}
C {lab_pin.sym} 1560 3410 0 1 {name=l161 lab=VDDA}
N 1560 3510 1560 3550 {lab=QD}
C {lab_pin.sym} 1560 3550 0 1 {name=l162 lab=QD}
N 1520 3480 1480 3480 {lab=QN}
C {lab_pin.sym} 1480 3480 0 0 {name=l163 lab=QN}
N 1560 3480 1660 3480 {lab=VDDA}
C {lab_pin.sym} 1660 3480 0 1 {name=l164 lab=VDDA}
T {--- HOLD, delayed on its rising edge only: two 1 um / 4 um inverters, each loaded by a
0.5 pF MOS capacitor (~15 ns a stage), then NAND with HOLD itself: HN low = hold. The
delay lets the flip switches' turn-on gate charge (~73 pC) come from V_H, not the decap.} 500 3670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 3825 0 0 {name=HD1N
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
N 600 3795 600 3755 {lab=HD1}
C {lab_pin.sym} 600 3755 0 1 {name=l165 lab=HD1}
N 600 3855 600 3895 {lab=VSS}
C {lab_pin.sym} 600 3895 0 1 {name=l166 lab=VSS}
N 560 3825 520 3825 {lab=HOLD}
C {lab_pin.sym} 520 3825 0 0 {name=l167 lab=HOLD}
N 600 3825 700 3825 {lab=VSS}
C {lab_pin.sym} 700 3825 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3825 0 0 {name=HD1P
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=4u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 3795 920 3755 {lab=VDDA}
C {lab_pin.sym} 920 3755 0 1 {name=l169 lab=VDDA}
N 920 3855 920 3895 {lab=HD1}
C {lab_pin.sym} 920 3895 0 1 {name=l170 lab=HD1}
N 880 3825 840 3825 {lab=HOLD}
C {lab_pin.sym} 840 3825 0 0 {name=l171 lab=HOLD}
N 920 3825 1020 3825 {lab=VDDA}
C {lab_pin.sym} 1020 3825 0 1 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 3825 0 0 {name=HC1
model=sg13_hv_nmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1
as=3p
ad=3p
ps=20.6u
pd=20.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 3795 1240 3755 {lab=VSS}
C {lab_pin.sym} 1240 3755 0 1 {name=l173 lab=VSS}
N 1240 3855 1240 3895 {lab=VSS}
C {lab_pin.sym} 1240 3895 0 1 {name=l174 lab=VSS}
N 1200 3825 1160 3825 {lab=HD1}
C {lab_pin.sym} 1160 3825 0 0 {name=l175 lab=HD1}
N 1240 3825 1340 3825 {lab=VSS}
C {lab_pin.sym} 1340 3825 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 3825 0 0 {name=HD2N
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
N 1560 3795 1560 3755 {lab=HD2}
C {lab_pin.sym} 1560 3755 0 1 {name=l177 lab=HD2}
N 1560 3855 1560 3895 {lab=VSS}
C {lab_pin.sym} 1560 3895 0 1 {name=l178 lab=VSS}
N 1520 3825 1480 3825 {lab=HD1}
C {lab_pin.sym} 1480 3825 0 0 {name=l179 lab=HD1}
N 1560 3825 1660 3825 {lab=VSS}
C {lab_pin.sym} 1660 3825 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 3825 0 0 {name=HD2P
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=4u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 3795 1880 3755 {lab=VDDA}
C {lab_pin.sym} 1880 3755 0 1 {name=l181 lab=VDDA}
N 1880 3855 1880 3895 {lab=HD2}
C {lab_pin.sym} 1880 3895 0 1 {name=l182 lab=HD2}
N 1840 3825 1800 3825 {lab=HD1}
C {lab_pin.sym} 1800 3825 0 0 {name=l183 lab=HD1}
N 1880 3825 1980 3825 {lab=VDDA}
C {lab_pin.sym} 1980 3825 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 3825 0 0 {name=HC2
model=sg13_hv_nmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1
as=3p
ad=3p
ps=20.6u
pd=20.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 3795 2200 3755 {lab=VSS}
C {lab_pin.sym} 2200 3755 0 1 {name=l185 lab=VSS}
N 2200 3855 2200 3895 {lab=VSS}
C {lab_pin.sym} 2200 3895 0 1 {name=l186 lab=VSS}
N 2160 3825 2120 3825 {lab=HD2}
C {lab_pin.sym} 2120 3825 0 0 {name=l187 lab=HD2}
N 2200 3825 2300 3825 {lab=VSS}
C {lab_pin.sym} 2300 3825 0 1 {name=l188 lab=VSS}
T {NAND(HOLD, HD2): 4 um devices; HOLD falling lifts HN at once} 500 4015 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 4140 0 0 {name=HN1
model=sg13_hv_nmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 4110 600 4070 {lab=HN}
C {lab_pin.sym} 600 4070 0 1 {name=l189 lab=HN}
N 600 4170 600 4210 {lab=HNM}
C {lab_pin.sym} 600 4210 0 1 {name=l190 lab=HNM}
N 560 4140 520 4140 {lab=HOLD}
C {lab_pin.sym} 520 4140 0 0 {name=l191 lab=HOLD}
N 600 4140 700 4140 {lab=VSS}
C {lab_pin.sym} 700 4140 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4140 0 0 {name=HN2
model=sg13_hv_nmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 4110 920 4070 {lab=HNM}
C {lab_pin.sym} 920 4070 0 1 {name=l193 lab=HNM}
N 920 4170 920 4210 {lab=VSS}
C {lab_pin.sym} 920 4210 0 1 {name=l194 lab=VSS}
N 880 4140 840 4140 {lab=HD2}
C {lab_pin.sym} 840 4140 0 0 {name=l195 lab=HD2}
N 920 4140 1020 4140 {lab=VSS}
C {lab_pin.sym} 1020 4140 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 4140 0 0 {name=HN3
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 4110 1240 4070 {lab=VDDA}
C {lab_pin.sym} 1240 4070 0 1 {name=l197 lab=VDDA}
N 1240 4170 1240 4210 {lab=HN}
C {lab_pin.sym} 1240 4210 0 1 {name=l198 lab=HN}
N 1200 4140 1160 4140 {lab=HOLD}
C {lab_pin.sym} 1160 4140 0 0 {name=l199 lab=HOLD}
N 1240 4140 1340 4140 {lab=VDDA}
C {lab_pin.sym} 1340 4140 0 1 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 4140 0 0 {name=HN4
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 4110 1560 4070 {lab=VDDA}
C {lab_pin.sym} 1560 4070 0 1 {name=l201 lab=VDDA}
N 1560 4170 1560 4210 {lab=HN}
C {lab_pin.sym} 1560 4210 0 1 {name=l202 lab=HN}
N 1520 4140 1480 4140 {lab=HD2}
C {lab_pin.sym} 1480 4140 0 0 {name=l203 lab=HD2}
N 1560 4140 1660 4140 {lab=VDDA}
C {lab_pin.sym} 1660 4140 0 1 {name=l204 lab=VDDA}
T {--- gate drivers of the selector switches (about 2.5 pF each), 2 um devices, ~10 ns
edges (10 um ones gave ~1 ns edges, and ngspice stopped with "timestep too small" at the
latch flip, bench maxsel part 1):
G1 = NAND(QD, HN): the V_H switch closes when the latch chose V_H and no hold} 500 4330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 4500 0 0 {name=G1A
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
N 600 4470 600 4430 {lab=G1}
C {lab_pin.sym} 600 4430 0 1 {name=l205 lab=G1}
N 600 4530 600 4570 {lab=G1M}
C {lab_pin.sym} 600 4570 0 1 {name=l206 lab=G1M}
N 560 4500 520 4500 {lab=QD}
C {lab_pin.sym} 520 4500 0 0 {name=l207 lab=QD}
N 600 4500 700 4500 {lab=VSS}
C {lab_pin.sym} 700 4500 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4500 0 0 {name=G1B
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
N 920 4470 920 4430 {lab=G1M}
C {lab_pin.sym} 920 4430 0 1 {name=l209 lab=G1M}
N 920 4530 920 4570 {lab=VSS}
C {lab_pin.sym} 920 4570 0 1 {name=l210 lab=VSS}
N 880 4500 840 4500 {lab=HN}
C {lab_pin.sym} 840 4500 0 0 {name=l211 lab=HN}
N 920 4500 1020 4500 {lab=VSS}
C {lab_pin.sym} 1020 4500 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 4500 0 0 {name=G1C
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
N 1240 4470 1240 4430 {lab=VDDA}
C {lab_pin.sym} 1240 4430 0 1 {name=l213 lab=VDDA}
N 1240 4530 1240 4570 {lab=G1}
C {lab_pin.sym} 1240 4570 0 1 {name=l214 lab=G1}
N 1200 4500 1160 4500 {lab=QD}
C {lab_pin.sym} 1160 4500 0 0 {name=l215 lab=QD}
N 1240 4500 1340 4500 {lab=VDDA}
C {lab_pin.sym} 1340 4500 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 4500 0 0 {name=G1D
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
N 1560 4470 1560 4430 {lab=VDDA}
C {lab_pin.sym} 1560 4430 0 1 {name=l217 lab=VDDA}
N 1560 4530 1560 4570 {lab=G1}
C {lab_pin.sym} 1560 4570 0 1 {name=l218 lab=G1}
N 1520 4500 1480 4500 {lab=HN}
C {lab_pin.sym} 1480 4500 0 0 {name=l219 lab=HN}
N 1560 4500 1660 4500 {lab=VDDA}
C {lab_pin.sym} 1660 4500 0 1 {name=l220 lab=VDDA}
T {G2 = NOT QN: the VS switch closes when the latch chose VS (never held: it cannot feed the
transducer). One stage fewer than G1: on a move to V_H the VS switch opens first.} 500 4690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 4830 0 0 {name=G2A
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
N 600 4800 600 4760 {lab=G2}
C {lab_pin.sym} 600 4760 0 1 {name=l221 lab=G2}
N 600 4860 600 4900 {lab=VSS}
C {lab_pin.sym} 600 4900 0 1 {name=l222 lab=VSS}
N 560 4830 520 4830 {lab=QN}
C {lab_pin.sym} 520 4830 0 0 {name=l223 lab=QN}
N 600 4830 700 4830 {lab=VSS}
C {lab_pin.sym} 700 4830 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4830 0 0 {name=G2C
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
N 920 4800 920 4760 {lab=VDDA}
C {lab_pin.sym} 920 4760 0 1 {name=l225 lab=VDDA}
N 920 4860 920 4900 {lab=G2}
C {lab_pin.sym} 920 4900 0 1 {name=l226 lab=G2}
N 880 4830 840 4830 {lab=QN}
C {lab_pin.sym} 840 4830 0 0 {name=l227 lab=QN}
N 920 4830 1020 4830 {lab=VDDA}
C {lab_pin.sym} 1020 4830 0 1 {name=l228 lab=VDDA}
