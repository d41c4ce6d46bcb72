v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {maxsel: V_H = max(PT_P, PT_N) and V_DDA = max(V_H, VS).
V_H comes from two cross-coupled PMOS. V_DDA comes from a latch that closes one of two
selector PMOS with full drive (design review DR-2: a plain cross-coupled pair leaves V_DDA
unfed while V_H and VS are within |V_tp|). A weak cross-coupled pair beside them starts
V_DDA up from nothing and catches differences beyond |V_tp|.
Two one-sided common-gate comparators, both always armed, set and reset the latch: side A
while V_H > VS + 15 mV, side B while VS > V_H + 15 mV; between the two trip points neither
acts and the latch keeps its choice (the hysteresis). Each holds its input asserted as long
as its condition lasts, so the latch is driven all the way over.
The latch turns over slowly on purpose: cross-coupled inverters of weak long devices with
1 pF on each side, set and reset by single NMOS (no stacked inner nodes), and switch-gate
edges of ~0.5 us except the hold's. The earlier latch of 0.5 um / 2 um NAND gates flipped
within nanoseconds inside one 1 us time step of the whole-circuit run, and ngspice stopped
there (the kit's PSP has no voltage limiting; doc/notes/system-maxsel-stop.md). The
comparator outputs carry 100 fF and the squaring inverters' outputs ~20 fF of MOS capacitor
for the same reason.
HOLD (high from just before the flip/energize switches close until they open) opens the V_H
selector switch ~30 ns after it rises. While A is closed V_H only falls (energize, flip),
faster than a nA comparator follows: V_DDA would follow V_H down into the transducer. The
decap holds V_DDA meanwhile (independent of VS, which may be 1.5 V). HOLD also raises both
sides' currents five-fold. The V_H switch closes again after HOLD only with side B quiet:
a latch still turning over to VS cannot give V_DDA to a V_H that ended below VS.
Ports: PT_P, PT_N  transducer terminals
       VS    storage node
       HOLD  V_DDA-domain logic, high while the flip/energize switches are closed (the A
             driver's early level)
       VH    output, max(PT_P, PT_N)
       VDDA  output, max(V_H, VS); the decap sits outside (cell decap)
       VSS   ground
       IB    bias input: the bias block sinks 10 nA from this pin
Current (HOLD low): 10 nA (IB) + 2.5 nA (NMOS bias) from V_DDA, ~4 nA from VS, ~4 nA
from V_H, plus the asserted comparator's output, at most ~6 nA (bench maxsel prints it).} 0 -520 0 0 0.35 0.35 {}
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
(~15 mV). 2 um / 4 um each, in its own well at its own source, so body effect cancels.
VS is quiet, so BG's 75 fF need not move. While V_H < VS, XCA is off and OA sits at 0.} 500 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1500 0 0 {name=CB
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
N 600 1470 600 1430 {lab=VS}
C {lab_pin.sym} 600 1430 0 1 {name=l37 lab=VS}
N 600 1530 600 1570 {lab=BG}
C {lab_pin.sym} 600 1570 0 1 {name=l38 lab=BG}
N 560 1500 520 1500 {lab=BG}
C {lab_pin.sym} 520 1500 0 0 {name=l39 lab=BG}
N 600 1500 700 1500 {lab=VS}
C {lab_pin.sym} 700 1500 0 1 {name=l40 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=B3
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
N 920 1470 920 1430 {lab=BG}
C {lab_pin.sym} 920 1430 0 1 {name=l41 lab=BG}
N 920 1530 920 1570 {lab=VSS}
C {lab_pin.sym} 920 1570 0 1 {name=l42 lab=VSS}
N 880 1500 840 1500 {lab=NBI}
C {lab_pin.sym} 840 1500 0 0 {name=l43 lab=NBI}
N 920 1500 1020 1500 {lab=VSS}
C {lab_pin.sym} 1020 1500 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1500 0 0 {name=CA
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
N 1240 1470 1240 1430 {lab=VH}
C {lab_pin.sym} 1240 1430 0 1 {name=l45 lab=VH}
N 1240 1530 1240 1570 {lab=OA}
C {lab_pin.sym} 1240 1570 0 1 {name=l46 lab=OA}
N 1200 1500 1160 1500 {lab=BG}
C {lab_pin.sym} 1160 1500 0 0 {name=l47 lab=BG}
N 1240 1500 1340 1500 {lab=VH}
C {lab_pin.sym} 1340 1500 0 1 {name=l48 lab=VH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1500 0 0 {name=B4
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
N 1560 1470 1560 1430 {lab=OA}
C {lab_pin.sym} 1560 1430 0 1 {name=l49 lab=OA}
N 1560 1530 1560 1570 {lab=VSS}
C {lab_pin.sym} 1560 1570 0 1 {name=l50 lab=VSS}
N 1520 1500 1480 1500 {lab=NBI}
C {lab_pin.sym} 1480 1500 0 0 {name=l51 lab=NBI}
N 1560 1500 1660 1500 {lab=VSS}
C {lab_pin.sym} 1660 1500 0 1 {name=l52 lab=VSS}
T {~100 fF on OA (5 um x 4 um MOS capacitor): OA moves at most ~0.1 V/us on its sink} 500 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1815 0 0 {name=COA
model=sg13_hv_nmos
spiceprefix=X
w=5u
l=4u
ng=1
m=1
as=1.5p
ad=1.5p
ps=10.6u
pd=10.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1785 600 1745 {lab=VSS}
C {lab_pin.sym} 600 1745 0 1 {name=l53 lab=VSS}
N 600 1845 600 1885 {lab=VSS}
C {lab_pin.sym} 600 1885 0 1 {name=l54 lab=VSS}
N 560 1815 520 1815 {lab=OA}
C {lab_pin.sym} 520 1815 0 0 {name=l55 lab=OA}
N 600 1815 700 1815 {lab=VSS}
C {lab_pin.sym} 700 1815 0 1 {name=l56 lab=VSS}
T {HOLD boost of side A's sink (~5x, as side B's below), switched at the drain so that the
leg's inner node rests at ground: after an energize has pulled V_H under VS, OA falls
five times faster} 500 2005 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 2160 0 0 {name=HA1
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
N 600 2130 600 2090 {lab=HA1}
C {lab_pin.sym} 600 2090 0 1 {name=l57 lab=HA1}
N 600 2190 600 2230 {lab=OA}
C {lab_pin.sym} 600 2230 0 1 {name=l58 lab=OA}
N 560 2160 520 2160 {lab=HOLD}
C {lab_pin.sym} 520 2160 0 0 {name=l59 lab=HOLD}
N 600 2160 700 2160 {lab=VSS}
C {lab_pin.sym} 700 2160 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2160 0 0 {name=B9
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
N 920 2130 920 2090 {lab=HA1}
C {lab_pin.sym} 920 2090 0 1 {name=l61 lab=HA1}
N 920 2190 920 2230 {lab=VSS}
C {lab_pin.sym} 920 2230 0 1 {name=l62 lab=VSS}
N 880 2160 840 2160 {lab=NBI}
C {lab_pin.sym} 840 2160 0 0 {name=l63 lab=NBI}
N 920 2160 1020 2160 {lab=VSS}
C {lab_pin.sym} 1020 2160 0 1 {name=l64 lab=VSS}
T {--- side B (resets the latch: VS > V_H), the mirror image. Its diode sits on V_H, which
moves: 1 um / 2 um devices (BH ~20 fF) let ~4 nA follow 58 mV/us with ~10 mV lag.
While VS >> V_H, XCE is fully on and its current is its sink's (OB sits at VS).} 500 2350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 2505 0 0 {name=CD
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
N 600 2475 600 2435 {lab=VH}
C {lab_pin.sym} 600 2435 0 1 {name=l65 lab=VH}
N 600 2535 600 2575 {lab=BH}
C {lab_pin.sym} 600 2575 0 1 {name=l66 lab=BH}
N 560 2505 520 2505 {lab=BH}
C {lab_pin.sym} 520 2505 0 0 {name=l67 lab=BH}
N 600 2505 700 2505 {lab=VH}
C {lab_pin.sym} 700 2505 0 1 {name=l68 lab=VH}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2505 0 0 {name=B5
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
N 920 2475 920 2435 {lab=BH}
C {lab_pin.sym} 920 2435 0 1 {name=l69 lab=BH}
N 920 2535 920 2575 {lab=VSS}
C {lab_pin.sym} 920 2575 0 1 {name=l70 lab=VSS}
N 880 2505 840 2505 {lab=NBI}
C {lab_pin.sym} 840 2505 0 0 {name=l71 lab=NBI}
N 920 2505 1020 2505 {lab=VSS}
C {lab_pin.sym} 1020 2505 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 2505 0 0 {name=CE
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
N 1240 2475 1240 2435 {lab=VS}
C {lab_pin.sym} 1240 2435 0 1 {name=l73 lab=VS}
N 1240 2535 1240 2575 {lab=OB}
C {lab_pin.sym} 1240 2575 0 1 {name=l74 lab=OB}
N 1200 2505 1160 2505 {lab=BH}
C {lab_pin.sym} 1160 2505 0 0 {name=l75 lab=BH}
N 1240 2505 1340 2505 {lab=VS}
C {lab_pin.sym} 1340 2505 0 1 {name=l76 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 2505 0 0 {name=B6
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
N 1560 2475 1560 2435 {lab=OB}
C {lab_pin.sym} 1560 2435 0 1 {name=l77 lab=OB}
N 1560 2535 1560 2575 {lab=VSS}
C {lab_pin.sym} 1560 2575 0 1 {name=l78 lab=VSS}
N 1520 2505 1480 2505 {lab=NBI}
C {lab_pin.sym} 1480 2505 0 0 {name=l79 lab=NBI}
N 1560 2505 1660 2505 {lab=VSS}
C {lab_pin.sym} 1660 2505 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 2505 0 0 {name=COB
model=sg13_hv_nmos
spiceprefix=X
w=5u
l=4u
ng=1
m=1
as=1.5p
ad=1.5p
ps=10.6u
pd=10.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 2475 1880 2435 {lab=VSS}
C {lab_pin.sym} 1880 2435 0 1 {name=l81 lab=VSS}
N 1880 2535 1880 2575 {lab=VSS}
C {lab_pin.sym} 1880 2575 0 1 {name=l82 lab=VSS}
N 1840 2505 1800 2505 {lab=OB}
C {lab_pin.sym} 1800 2505 0 0 {name=l83 lab=OB}
N 1880 2505 1980 2505 {lab=VSS}
C {lab_pin.sym} 1980 2505 0 1 {name=l84 lab=VSS}
T {HOLD boost of side B, same 1 : 1.5 ratio, ~5x (the 1 um legs carry ~1/4 of their W/L
share): V_H falls up to ~0.6 V/us in an energize or a flip; 1 um channels keep the legs'
gate load on NBI small (~20 fF). Each leg has its own switch (a shared one let BH leak ~9 nA
into OB through the legs), at the drain as in side A.} 500 2695 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 2865 0 0 {name=HB1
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
N 600 2835 600 2795 {lab=HB1}
C {lab_pin.sym} 600 2795 0 1 {name=l85 lab=HB1}
N 600 2895 600 2935 {lab=BH}
C {lab_pin.sym} 600 2935 0 1 {name=l86 lab=BH}
N 560 2865 520 2865 {lab=HOLD}
C {lab_pin.sym} 520 2865 0 0 {name=l87 lab=HOLD}
N 600 2865 700 2865 {lab=VSS}
C {lab_pin.sym} 700 2865 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2865 0 0 {name=B7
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
N 920 2835 920 2795 {lab=HB1}
C {lab_pin.sym} 920 2795 0 1 {name=l89 lab=HB1}
N 920 2895 920 2935 {lab=VSS}
C {lab_pin.sym} 920 2935 0 1 {name=l90 lab=VSS}
N 880 2865 840 2865 {lab=NBI}
C {lab_pin.sym} 840 2865 0 0 {name=l91 lab=NBI}
N 920 2865 1020 2865 {lab=VSS}
C {lab_pin.sym} 1020 2865 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 2865 0 0 {name=HB2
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
N 1240 2835 1240 2795 {lab=HB2}
C {lab_pin.sym} 1240 2795 0 1 {name=l93 lab=HB2}
N 1240 2895 1240 2935 {lab=OB}
C {lab_pin.sym} 1240 2935 0 1 {name=l94 lab=OB}
N 1200 2865 1160 2865 {lab=HOLD}
C {lab_pin.sym} 1160 2865 0 0 {name=l95 lab=HOLD}
N 1240 2865 1340 2865 {lab=VSS}
C {lab_pin.sym} 1340 2865 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 2865 0 0 {name=B8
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
N 1560 2835 1560 2795 {lab=HB2}
C {lab_pin.sym} 1560 2795 0 1 {name=l97 lab=HB2}
N 1560 2895 1560 2935 {lab=VSS}
C {lab_pin.sym} 1560 2935 0 1 {name=l98 lab=VSS}
N 1520 2865 1480 2865 {lab=NBI}
C {lab_pin.sym} 1480 2865 0 0 {name=l99 lab=NBI}
N 1560 2865 1660 2865 {lab=VSS}
C {lab_pin.sym} 1660 2865 0 1 {name=l100 lab=VSS}
T {--- squaring: OA and OB pass inverters with a low threshold (~0.6 V: 1 um / 0.45 um NMOS,
0.3 um / 30 um PMOS; OA and OB need move only ~0.6 V) into SN and RN (low = asserted),
then SNB and RNB (high = asserted, ~0.7 V threshold: 0.3 um / 10 um PMOS). OA and OB
cross the threshold over several us when V_H and VS part slowly; the long PMOS hold the
shoot-through then to ~0.2 uA (0.3 um / 2 um drew ~3 uA for ~8 us, bench maxsel part 3a).
2 um x 2 um MOS capacitors (~19 fF) on each output.} 500 3055 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 3255 0 0 {name=SIP
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=30u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 3225 600 3185 {lab=VDDA}
C {lab_pin.sym} 600 3185 0 1 {name=l101 lab=VDDA}
N 600 3285 600 3325 {lab=SN}
C {lab_pin.sym} 600 3325 0 1 {name=l102 lab=SN}
N 560 3255 520 3255 {lab=OA}
C {lab_pin.sym} 520 3255 0 0 {name=l103 lab=OA}
N 600 3255 700 3255 {lab=VDDA}
C {lab_pin.sym} 700 3255 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3255 0 0 {name=SIN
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
N 920 3225 920 3185 {lab=SN}
C {lab_pin.sym} 920 3185 0 1 {name=l105 lab=SN}
N 920 3285 920 3325 {lab=VSS}
C {lab_pin.sym} 920 3325 0 1 {name=l106 lab=VSS}
N 880 3255 840 3255 {lab=OA}
C {lab_pin.sym} 840 3255 0 0 {name=l107 lab=OA}
N 920 3255 1020 3255 {lab=VSS}
C {lab_pin.sym} 1020 3255 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 3255 0 0 {name=CSN
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 3225 1240 3185 {lab=VSS}
C {lab_pin.sym} 1240 3185 0 1 {name=l109 lab=VSS}
N 1240 3285 1240 3325 {lab=VSS}
C {lab_pin.sym} 1240 3325 0 1 {name=l110 lab=VSS}
N 1200 3255 1160 3255 {lab=SN}
C {lab_pin.sym} 1160 3255 0 0 {name=l111 lab=SN}
N 1240 3255 1340 3255 {lab=VSS}
C {lab_pin.sym} 1340 3255 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 3255 0 0 {name=RIP
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=30u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 3225 1560 3185 {lab=VDDA}
C {lab_pin.sym} 1560 3185 0 1 {name=l113 lab=VDDA}
N 1560 3285 1560 3325 {lab=RN}
C {lab_pin.sym} 1560 3325 0 1 {name=l114 lab=RN}
N 1520 3255 1480 3255 {lab=OB}
C {lab_pin.sym} 1480 3255 0 0 {name=l115 lab=OB}
N 1560 3255 1660 3255 {lab=VDDA}
C {lab_pin.sym} 1660 3255 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 3255 0 0 {name=RIN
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
N 1880 3225 1880 3185 {lab=RN}
C {lab_pin.sym} 1880 3185 0 1 {name=l117 lab=RN}
N 1880 3285 1880 3325 {lab=VSS}
C {lab_pin.sym} 1880 3325 0 1 {name=l118 lab=VSS}
N 1840 3255 1800 3255 {lab=OB}
C {lab_pin.sym} 1800 3255 0 0 {name=l119 lab=OB}
N 1880 3255 1980 3255 {lab=VSS}
C {lab_pin.sym} 1980 3255 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 3255 0 0 {name=CRN
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 3225 2200 3185 {lab=VSS}
C {lab_pin.sym} 2200 3185 0 1 {name=l121 lab=VSS}
N 2200 3285 2200 3325 {lab=VSS}
C {lab_pin.sym} 2200 3325 0 1 {name=l122 lab=VSS}
N 2160 3255 2120 3255 {lab=RN}
C {lab_pin.sym} 2120 3255 0 0 {name=l123 lab=RN}
N 2200 3255 2300 3255 {lab=VSS}
C {lab_pin.sym} 2300 3255 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 3495 0 0 {name=SBP
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=10u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 3465 600 3425 {lab=VDDA}
C {lab_pin.sym} 600 3425 0 1 {name=l125 lab=VDDA}
N 600 3525 600 3565 {lab=SNB}
C {lab_pin.sym} 600 3565 0 1 {name=l126 lab=SNB}
N 560 3495 520 3495 {lab=SN}
C {lab_pin.sym} 520 3495 0 0 {name=l127 lab=SN}
N 600 3495 700 3495 {lab=VDDA}
C {lab_pin.sym} 700 3495 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3495 0 0 {name=SBN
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
N 920 3465 920 3425 {lab=SNB}
C {lab_pin.sym} 920 3425 0 1 {name=l129 lab=SNB}
N 920 3525 920 3565 {lab=VSS}
C {lab_pin.sym} 920 3565 0 1 {name=l130 lab=VSS}
N 880 3495 840 3495 {lab=SN}
C {lab_pin.sym} 840 3495 0 0 {name=l131 lab=SN}
N 920 3495 1020 3495 {lab=VSS}
C {lab_pin.sym} 1020 3495 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 3495 0 0 {name=CSB
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 3465 1240 3425 {lab=VSS}
C {lab_pin.sym} 1240 3425 0 1 {name=l133 lab=VSS}
N 1240 3525 1240 3565 {lab=VSS}
C {lab_pin.sym} 1240 3565 0 1 {name=l134 lab=VSS}
N 1200 3495 1160 3495 {lab=SNB}
C {lab_pin.sym} 1160 3495 0 0 {name=l135 lab=SNB}
N 1240 3495 1340 3495 {lab=VSS}
C {lab_pin.sym} 1340 3495 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 3495 0 0 {name=RBP
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=10u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 3465 1560 3425 {lab=VDDA}
C {lab_pin.sym} 1560 3425 0 1 {name=l137 lab=VDDA}
N 1560 3525 1560 3565 {lab=RNB}
C {lab_pin.sym} 1560 3565 0 1 {name=l138 lab=RNB}
N 1520 3495 1480 3495 {lab=RN}
C {lab_pin.sym} 1480 3495 0 0 {name=l139 lab=RN}
N 1560 3495 1660 3495 {lab=VDDA}
C {lab_pin.sym} 1660 3495 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 3495 0 0 {name=RBN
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
N 1880 3465 1880 3425 {lab=RNB}
C {lab_pin.sym} 1880 3425 0 1 {name=l141 lab=RNB}
N 1880 3525 1880 3565 {lab=VSS}
C {lab_pin.sym} 1880 3565 0 1 {name=l142 lab=VSS}
N 1840 3495 1800 3495 {lab=RN}
C {lab_pin.sym} 1800 3495 0 0 {name=l143 lab=RN}
N 1880 3495 1980 3495 {lab=VSS}
C {lab_pin.sym} 1980 3495 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 3495 0 0 {name=CRB
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 3465 2200 3425 {lab=VSS}
C {lab_pin.sym} 2200 3425 0 1 {name=l145 lab=VSS}
N 2200 3525 2200 3565 {lab=VSS}
C {lab_pin.sym} 2200 3565 0 1 {name=l146 lab=VSS}
N 2160 3495 2120 3495 {lab=RNB}
C {lab_pin.sym} 2120 3495 0 0 {name=l147 lab=RNB}
N 2200 3495 2300 3495 {lab=VSS}
C {lab_pin.sym} 2300 3495 0 1 {name=l148 lab=VSS}
T {--- latch, Q high = V_H chosen: two cross-coupled inverters of 0.3 um / 8 um devices (~1 uA
at full drive), 1 pF on each side (15 um x 15 um MOS capacitors); SNB sets it by pulling
QB down, RNB resets it by pulling Q down, through 1 um / 1 um NMOS that overpower the
0.3 um / 8 um PMOS (no stack, and no current once the latch has turned: the PMOS that the
set or reset device fights is then off). It turns in ~0.3 us once driven.} 500 3685 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 3870 0 0 {name=LQP
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=8u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 3840 600 3800 {lab=VDDA}
C {lab_pin.sym} 600 3800 0 1 {name=l149 lab=VDDA}
N 600 3900 600 3940 {lab=Q}
C {lab_pin.sym} 600 3940 0 1 {name=l150 lab=Q}
N 560 3870 520 3870 {lab=QB}
C {lab_pin.sym} 520 3870 0 0 {name=l151 lab=QB}
N 600 3870 700 3870 {lab=VDDA}
C {lab_pin.sym} 700 3870 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3870 0 0 {name=LQN
model=sg13_hv_nmos
spiceprefix=X
w=0.3u
l=8u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 3840 920 3800 {lab=Q}
C {lab_pin.sym} 920 3800 0 1 {name=l153 lab=Q}
N 920 3900 920 3940 {lab=VSS}
C {lab_pin.sym} 920 3940 0 1 {name=l154 lab=VSS}
N 880 3870 840 3870 {lab=QB}
C {lab_pin.sym} 840 3870 0 0 {name=l155 lab=QB}
N 920 3870 1020 3870 {lab=VSS}
C {lab_pin.sym} 1020 3870 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 3870 0 0 {name=LBP
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=8u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 3840 1240 3800 {lab=VDDA}
C {lab_pin.sym} 1240 3800 0 1 {name=l157 lab=VDDA}
N 1240 3900 1240 3940 {lab=QB}
C {lab_pin.sym} 1240 3940 0 1 {name=l158 lab=QB}
N 1200 3870 1160 3870 {lab=Q}
C {lab_pin.sym} 1160 3870 0 0 {name=l159 lab=Q}
N 1240 3870 1340 3870 {lab=VDDA}
C {lab_pin.sym} 1340 3870 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 3870 0 0 {name=LBN
model=sg13_hv_nmos
spiceprefix=X
w=0.3u
l=8u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 3840 1560 3800 {lab=QB}
C {lab_pin.sym} 1560 3800 0 1 {name=l161 lab=QB}
N 1560 3900 1560 3940 {lab=VSS}
C {lab_pin.sym} 1560 3940 0 1 {name=l162 lab=VSS}
N 1520 3870 1480 3870 {lab=Q}
C {lab_pin.sym} 1480 3870 0 0 {name=l163 lab=Q}
N 1560 3870 1660 3870 {lab=VSS}
C {lab_pin.sym} 1660 3870 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 3870 0 0 {name=LS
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
N 1880 3840 1880 3800 {lab=QB}
C {lab_pin.sym} 1880 3800 0 1 {name=l165 lab=QB}
N 1880 3900 1880 3940 {lab=VSS}
C {lab_pin.sym} 1880 3940 0 1 {name=l166 lab=VSS}
N 1840 3870 1800 3870 {lab=SNB}
C {lab_pin.sym} 1800 3870 0 0 {name=l167 lab=SNB}
N 1880 3870 1980 3870 {lab=VSS}
C {lab_pin.sym} 1980 3870 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 3870 0 0 {name=LR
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
N 2200 3840 2200 3800 {lab=Q}
C {lab_pin.sym} 2200 3800 0 1 {name=l169 lab=Q}
N 2200 3900 2200 3940 {lab=VSS}
C {lab_pin.sym} 2200 3940 0 1 {name=l170 lab=VSS}
N 2160 3870 2120 3870 {lab=RNB}
C {lab_pin.sym} 2120 3870 0 0 {name=l171 lab=RNB}
N 2200 3870 2300 3870 {lab=VSS}
C {lab_pin.sym} 2300 3870 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 4110 0 0 {name=CQ
model=sg13_hv_nmos
spiceprefix=X
w=15u
l=15u
ng=1
m=1
as=4.5p
ad=4.5p
ps=30.6u
pd=30.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 4080 600 4040 {lab=VSS}
C {lab_pin.sym} 600 4040 0 1 {name=l173 lab=VSS}
N 600 4140 600 4180 {lab=VSS}
C {lab_pin.sym} 600 4180 0 1 {name=l174 lab=VSS}
N 560 4110 520 4110 {lab=Q}
C {lab_pin.sym} 520 4110 0 0 {name=l175 lab=Q}
N 600 4110 700 4110 {lab=VSS}
C {lab_pin.sym} 700 4110 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4110 0 0 {name=CQB
model=sg13_hv_nmos
spiceprefix=X
w=15u
l=15u
ng=1
m=1
as=4.5p
ad=4.5p
ps=30.6u
pd=30.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 4080 920 4040 {lab=VSS}
C {lab_pin.sym} 920 4040 0 1 {name=l177 lab=VSS}
N 920 4140 920 4180 {lab=VSS}
C {lab_pin.sym} 920 4180 0 1 {name=l178 lab=VSS}
N 880 4110 840 4110 {lab=QB}
C {lab_pin.sym} 840 4110 0 0 {name=l179 lab=QB}
N 920 4110 1020 4110 {lab=VSS}
C {lab_pin.sym} 1020 4110 0 1 {name=l180 lab=VSS}
T {buffers: QN, QD (~20 fF of driver gates each): they square the latch's outputs} 500 4300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 4425 0 0 {name=Q1N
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
N 600 4395 600 4355 {lab=QN}
C {lab_pin.sym} 600 4355 0 1 {name=l181 lab=QN}
N 600 4455 600 4495 {lab=VSS}
C {lab_pin.sym} 600 4495 0 1 {name=l182 lab=VSS}
N 560 4425 520 4425 {lab=Q}
C {lab_pin.sym} 520 4425 0 0 {name=l183 lab=Q}
N 600 4425 700 4425 {lab=VSS}
C {lab_pin.sym} 700 4425 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4425 0 0 {name=Q1P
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
N 920 4395 920 4355 {lab=VDDA}
C {lab_pin.sym} 920 4355 0 1 {name=l185 lab=VDDA}
N 920 4455 920 4495 {lab=QN}
C {lab_pin.sym} 920 4495 0 1 {name=l186 lab=QN}
N 880 4425 840 4425 {lab=Q}
C {lab_pin.sym} 840 4425 0 0 {name=l187 lab=Q}
N 920 4425 1020 4425 {lab=VDDA}
C {lab_pin.sym} 1020 4425 0 1 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 4425 0 0 {name=Q2N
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
N 1240 4395 1240 4355 {lab=QD}
C {lab_pin.sym} 1240 4355 0 1 {name=l189 lab=QD}
N 1240 4455 1240 4495 {lab=VSS}
C {lab_pin.sym} 1240 4495 0 1 {name=l190 lab=VSS}
N 1200 4425 1160 4425 {lab=QN}
C {lab_pin.sym} 1160 4425 0 0 {name=l191 lab=QN}
N 1240 4425 1340 4425 {lab=VSS}
C {lab_pin.sym} 1340 4425 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 4425 0 0 {name=Q2P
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
N 1560 4395 1560 4355 {lab=VDDA}
C {lab_pin.sym} 1560 4355 0 1 {name=l193 lab=VDDA}
N 1560 4455 1560 4495 {lab=QD}
C {lab_pin.sym} 1560 4495 0 1 {name=l194 lab=QD}
N 1520 4425 1480 4425 {lab=QN}
C {lab_pin.sym} 1480 4425 0 0 {name=l195 lab=QN}
N 1560 4425 1660 4425 {lab=VDDA}
C {lab_pin.sym} 1660 4425 0 1 {name=l196 lab=VDDA}
T {--- HOLD, delayed on its rising edge only: two 1 um / 4 um inverters, each loaded by a
0.5 pF MOS capacitor (~15 ns a stage), then NAND with HOLD itself: HN low = hold. The
delay lets the flip switches' turn-on gate charge (~73 pC) come from V_H, not the decap.} 500 4615 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 4770 0 0 {name=HD1N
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
N 600 4740 600 4700 {lab=HD1}
C {lab_pin.sym} 600 4700 0 1 {name=l197 lab=HD1}
N 600 4800 600 4840 {lab=VSS}
C {lab_pin.sym} 600 4840 0 1 {name=l198 lab=VSS}
N 560 4770 520 4770 {lab=HOLD}
C {lab_pin.sym} 520 4770 0 0 {name=l199 lab=HOLD}
N 600 4770 700 4770 {lab=VSS}
C {lab_pin.sym} 700 4770 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4770 0 0 {name=HD1P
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
N 920 4740 920 4700 {lab=VDDA}
C {lab_pin.sym} 920 4700 0 1 {name=l201 lab=VDDA}
N 920 4800 920 4840 {lab=HD1}
C {lab_pin.sym} 920 4840 0 1 {name=l202 lab=HD1}
N 880 4770 840 4770 {lab=HOLD}
C {lab_pin.sym} 840 4770 0 0 {name=l203 lab=HOLD}
N 920 4770 1020 4770 {lab=VDDA}
C {lab_pin.sym} 1020 4770 0 1 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 4770 0 0 {name=HC1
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
N 1240 4740 1240 4700 {lab=VSS}
C {lab_pin.sym} 1240 4700 0 1 {name=l205 lab=VSS}
N 1240 4800 1240 4840 {lab=VSS}
C {lab_pin.sym} 1240 4840 0 1 {name=l206 lab=VSS}
N 1200 4770 1160 4770 {lab=HD1}
C {lab_pin.sym} 1160 4770 0 0 {name=l207 lab=HD1}
N 1240 4770 1340 4770 {lab=VSS}
C {lab_pin.sym} 1340 4770 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 4770 0 0 {name=HD2N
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
N 1560 4740 1560 4700 {lab=HD2}
C {lab_pin.sym} 1560 4700 0 1 {name=l209 lab=HD2}
N 1560 4800 1560 4840 {lab=VSS}
C {lab_pin.sym} 1560 4840 0 1 {name=l210 lab=VSS}
N 1520 4770 1480 4770 {lab=HD1}
C {lab_pin.sym} 1480 4770 0 0 {name=l211 lab=HD1}
N 1560 4770 1660 4770 {lab=VSS}
C {lab_pin.sym} 1660 4770 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 4770 0 0 {name=HD2P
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
N 1880 4740 1880 4700 {lab=VDDA}
C {lab_pin.sym} 1880 4700 0 1 {name=l213 lab=VDDA}
N 1880 4800 1880 4840 {lab=HD2}
C {lab_pin.sym} 1880 4840 0 1 {name=l214 lab=HD2}
N 1840 4770 1800 4770 {lab=HD1}
C {lab_pin.sym} 1800 4770 0 0 {name=l215 lab=HD1}
N 1880 4770 1980 4770 {lab=VDDA}
C {lab_pin.sym} 1980 4770 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 4770 0 0 {name=HC2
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
N 2200 4740 2200 4700 {lab=VSS}
C {lab_pin.sym} 2200 4700 0 1 {name=l217 lab=VSS}
N 2200 4800 2200 4840 {lab=VSS}
C {lab_pin.sym} 2200 4840 0 1 {name=l218 lab=VSS}
N 2160 4770 2120 4770 {lab=HD2}
C {lab_pin.sym} 2120 4770 0 0 {name=l219 lab=HD2}
N 2200 4770 2300 4770 {lab=VSS}
C {lab_pin.sym} 2300 4770 0 1 {name=l220 lab=VSS}
T {NAND(HOLD, HD2): 4 um devices; HOLD falling lifts HN at once} 500 4960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 5085 0 0 {name=HN1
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
N 600 5055 600 5015 {lab=HN}
C {lab_pin.sym} 600 5015 0 1 {name=l221 lab=HN}
N 600 5115 600 5155 {lab=HNM}
C {lab_pin.sym} 600 5155 0 1 {name=l222 lab=HNM}
N 560 5085 520 5085 {lab=HOLD}
C {lab_pin.sym} 520 5085 0 0 {name=l223 lab=HOLD}
N 600 5085 700 5085 {lab=VSS}
C {lab_pin.sym} 700 5085 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 5085 0 0 {name=HN2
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
N 920 5055 920 5015 {lab=HNM}
C {lab_pin.sym} 920 5015 0 1 {name=l225 lab=HNM}
N 920 5115 920 5155 {lab=VSS}
C {lab_pin.sym} 920 5155 0 1 {name=l226 lab=VSS}
N 880 5085 840 5085 {lab=HD2}
C {lab_pin.sym} 840 5085 0 0 {name=l227 lab=HD2}
N 920 5085 1020 5085 {lab=VSS}
C {lab_pin.sym} 1020 5085 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 5085 0 0 {name=HN3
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
N 1240 5055 1240 5015 {lab=VDDA}
C {lab_pin.sym} 1240 5015 0 1 {name=l229 lab=VDDA}
N 1240 5115 1240 5155 {lab=HN}
C {lab_pin.sym} 1240 5155 0 1 {name=l230 lab=HN}
N 1200 5085 1160 5085 {lab=HOLD}
C {lab_pin.sym} 1160 5085 0 0 {name=l231 lab=HOLD}
N 1240 5085 1340 5085 {lab=VDDA}
C {lab_pin.sym} 1340 5085 0 1 {name=l232 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 5085 0 0 {name=HN4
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
N 1560 5055 1560 5015 {lab=VDDA}
C {lab_pin.sym} 1560 5015 0 1 {name=l233 lab=VDDA}
N 1560 5115 1560 5155 {lab=HN}
C {lab_pin.sym} 1560 5155 0 1 {name=l234 lab=HN}
N 1520 5085 1480 5085 {lab=HD2}
C {lab_pin.sym} 1480 5085 0 0 {name=l235 lab=HD2}
N 1560 5085 1660 5085 {lab=VDDA}
C {lab_pin.sym} 1660 5085 0 1 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 5085 0 0 {name=CHN
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 5055 1880 5015 {lab=VSS}
C {lab_pin.sym} 1880 5015 0 1 {name=l237 lab=VSS}
N 1880 5115 1880 5155 {lab=VSS}
C {lab_pin.sym} 1880 5155 0 1 {name=l238 lab=VSS}
N 1840 5085 1800 5085 {lab=HNM}
C {lab_pin.sym} 1800 5085 0 0 {name=l239 lab=HNM}
N 1880 5085 1980 5085 {lab=VSS}
C {lab_pin.sym} 1980 5085 0 1 {name=l240 lab=VSS}
T {--- gate drivers of the selector switches (about 2.5 pF each)
G1 = NAND(QD, HN, RN): the V_H switch closes when the latch chose V_H, with no hold and
side B quiet. Its closing edge is weak on purpose: ~5 uA from 0.5 um / 4 um, ~0.6 us.} 500 5275 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 5430 0 0 {name=G1A
model=sg13_hv_nmos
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
N 600 5400 600 5360 {lab=G1}
C {lab_pin.sym} 600 5360 0 1 {name=l241 lab=G1}
N 600 5460 600 5500 {lab=G1M}
C {lab_pin.sym} 600 5500 0 1 {name=l242 lab=G1M}
N 560 5430 520 5430 {lab=QD}
C {lab_pin.sym} 520 5430 0 0 {name=l243 lab=QD}
N 600 5430 700 5430 {lab=VSS}
C {lab_pin.sym} 700 5430 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 5430 0 0 {name=G1B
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
N 920 5400 920 5360 {lab=G1M}
C {lab_pin.sym} 920 5360 0 1 {name=l245 lab=G1M}
N 920 5460 920 5500 {lab=G1N}
C {lab_pin.sym} 920 5500 0 1 {name=l246 lab=G1N}
N 880 5430 840 5430 {lab=HN}
C {lab_pin.sym} 840 5430 0 0 {name=l247 lab=HN}
N 920 5430 1020 5430 {lab=VSS}
C {lab_pin.sym} 1020 5430 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 5430 0 0 {name=G1E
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
N 1240 5400 1240 5360 {lab=G1N}
C {lab_pin.sym} 1240 5360 0 1 {name=l249 lab=G1N}
N 1240 5460 1240 5500 {lab=VSS}
C {lab_pin.sym} 1240 5500 0 1 {name=l250 lab=VSS}
N 1200 5430 1160 5430 {lab=RN}
C {lab_pin.sym} 1160 5430 0 0 {name=l251 lab=RN}
N 1240 5430 1340 5430 {lab=VSS}
C {lab_pin.sym} 1340 5430 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 5430 0 0 {name=CG1M
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 5400 1560 5360 {lab=VSS}
C {lab_pin.sym} 1560 5360 0 1 {name=l253 lab=VSS}
N 1560 5460 1560 5500 {lab=VSS}
C {lab_pin.sym} 1560 5500 0 1 {name=l254 lab=VSS}
N 1520 5430 1480 5430 {lab=G1M}
C {lab_pin.sym} 1480 5430 0 0 {name=l255 lab=G1M}
N 1560 5430 1660 5430 {lab=VSS}
C {lab_pin.sym} 1660 5430 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 5430 0 0 {name=CG1N
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 5400 1880 5360 {lab=VSS}
C {lab_pin.sym} 1880 5360 0 1 {name=l257 lab=VSS}
N 1880 5460 1880 5500 {lab=VSS}
C {lab_pin.sym} 1880 5500 0 1 {name=l258 lab=VSS}
N 1840 5430 1800 5430 {lab=G1N}
C {lab_pin.sym} 1800 5430 0 0 {name=l259 lab=G1N}
N 1880 5430 1980 5430 {lab=VSS}
C {lab_pin.sym} 1980 5430 0 1 {name=l260 lab=VSS}
T {the latch's opening edge: 0.5 um / 2 um, ~0.3 us} 500 5620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 5745 0 0 {name=G1C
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
N 600 5715 600 5675 {lab=VDDA}
C {lab_pin.sym} 600 5675 0 1 {name=l261 lab=VDDA}
N 600 5775 600 5815 {lab=G1}
C {lab_pin.sym} 600 5815 0 1 {name=l262 lab=G1}
N 560 5745 520 5745 {lab=QD}
C {lab_pin.sym} 520 5745 0 0 {name=l263 lab=QD}
N 600 5745 700 5745 {lab=VDDA}
C {lab_pin.sym} 700 5745 0 1 {name=l264 lab=VDDA}
T {the hold's opening edge: 2 um / 0.45 um, ~10 ns, timed by A's logic edge} 500 5935 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 6060 0 0 {name=G1D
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
N 600 6030 600 5990 {lab=VDDA}
C {lab_pin.sym} 600 5990 0 1 {name=l265 lab=VDDA}
N 600 6090 600 6130 {lab=G1}
C {lab_pin.sym} 600 6130 0 1 {name=l266 lab=G1}
N 560 6060 520 6060 {lab=HN}
C {lab_pin.sym} 520 6060 0 0 {name=l267 lab=HN}
N 600 6060 700 6060 {lab=VDDA}
C {lab_pin.sym} 700 6060 0 1 {name=l268 lab=VDDA}
T {side B's opening edge: 1 um / 1 um, ~0.15 us, ahead of the latch's reset (a 2 um / 0.45 um
one switched inside one time step and stopped ngspice, bench maxsel part 3b)} 500 6250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 6390 0 0 {name=G1F
model=sg13_hv_pmos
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
N 600 6360 600 6320 {lab=VDDA}
C {lab_pin.sym} 600 6320 0 1 {name=l269 lab=VDDA}
N 600 6420 600 6460 {lab=G1}
C {lab_pin.sym} 600 6460 0 1 {name=l270 lab=G1}
N 560 6390 520 6390 {lab=RN}
C {lab_pin.sym} 520 6390 0 0 {name=l271 lab=RN}
N 600 6390 700 6390 {lab=VDDA}
C {lab_pin.sym} 700 6390 0 1 {name=l272 lab=VDDA}
T {G2 = NOT QN: the VS switch closes when the latch chose VS (never held: it cannot feed the
transducer). One stage fewer than G1 and a stronger opening edge: on a move to V_H the VS
switch opens first; closing ~0.6 us} 500 6580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 6735 0 0 {name=G2A
model=sg13_hv_nmos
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
N 600 6705 600 6665 {lab=G2}
C {lab_pin.sym} 600 6665 0 1 {name=l273 lab=G2}
N 600 6765 600 6805 {lab=VSS}
C {lab_pin.sym} 600 6805 0 1 {name=l274 lab=VSS}
N 560 6735 520 6735 {lab=QN}
C {lab_pin.sym} 520 6735 0 0 {name=l275 lab=QN}
N 600 6735 700 6735 {lab=VSS}
C {lab_pin.sym} 700 6735 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 6735 0 0 {name=G2C
model=sg13_hv_pmos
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
N 920 6705 920 6665 {lab=VDDA}
C {lab_pin.sym} 920 6665 0 1 {name=l277 lab=VDDA}
N 920 6765 920 6805 {lab=G2}
C {lab_pin.sym} 920 6805 0 1 {name=l278 lab=G2}
N 880 6735 840 6735 {lab=QN}
C {lab_pin.sym} 840 6735 0 0 {name=l279 lab=QN}
N 920 6735 1020 6735 {lab=VDDA}
C {lab_pin.sym} 1020 6735 0 1 {name=l280 lab=VDDA}
