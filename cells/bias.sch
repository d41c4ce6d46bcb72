v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the chip's bias mirror. IBIAS is the pin into which the host
pushes 100 nA from VDD; a diode-connected hv NMOS sinks it, and six hv NMOS outputs each sink
a fixed 10 nA (1:10) from the blocks' bias inputs.
hv NMOS throughout: some users sit in the V_DDA domain, so an output may stand at up to 3.6 V
(compliance 0.2 V to 3.6 V), and hv devices leak only pA at 70 C.
L = 10 um, W/L = 0.4 per unit: weak-to-moderate inversion at 10 nA (V_GS ~0.45 V at tt), so
V_DS(sat) ~ 0.1 V, and the long channel keeps DIBL small from 0.2 V to 3.6 V.
No supply current of its own: its 60 nA of outputs are drawn from the users.} 0 -250 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_IBIAS lab=IBIAS}
C {iopin.sym} 0 80 0 0 {name=p_IB1 lab=IB1}
C {iopin.sym} 0 120 0 0 {name=p_IB2 lab=IB2}
C {iopin.sym} 0 160 0 0 {name=p_IB3 lab=IB3}
C {iopin.sym} 0 200 0 0 {name=p_IB4 lab=IB4}
C {iopin.sym} 0 240 0 0 {name=p_IB5 lab=IB5}
C {iopin.sym} 0 280 0 0 {name=p_IB6 lab=IB6}
C {iopin.sym} 0 320 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 360 0 0 {name=p_VSS lab=VSS}
T {diode: ten units (4 fingers of 10 um, W = 40 um, L = 10 um) carry 100 nA} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 165 0 0 {name=D
model=sg13_hv_nmos
spiceprefix=X
w=40u
l=10u
ng=4
m=1
as=9p
ad=6p
ps=61.8u
pd=41.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 135 600 95 {lab=IBIAS}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=IBIAS}
N 600 195 600 235 {lab=VSS}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=VSS}
N 560 165 520 165 {lab=IBIAS}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=IBIAS}
N 600 165 700 165 {lab=VSS}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=VSS}
T {outputs: one unit each (W = 4 um, L = 10 um, 40 um^2: sigma(V_T) 1.1 mV, ~3 % of 10 nA),
separate instances so each output has its own mismatch draw} 500 355 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 495 0 0 {name=O1
model=sg13_hv_nmos
spiceprefix=X
w=4u
l=10u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 465 600 425 {lab=IB1}
C {lab_pin.sym} 600 425 0 1 {name=l5 lab=IB1}
N 600 525 600 565 {lab=VSS}
C {lab_pin.sym} 600 565 0 1 {name=l6 lab=VSS}
N 560 495 520 495 {lab=IBIAS}
C {lab_pin.sym} 520 495 0 0 {name=l7 lab=IBIAS}
N 600 495 700 495 {lab=VSS}
C {lab_pin.sym} 700 495 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 495 0 0 {name=O2
model=sg13_hv_nmos
spiceprefix=X
w=4u
l=10u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 465 920 425 {lab=IB2}
C {lab_pin.sym} 920 425 0 1 {name=l9 lab=IB2}
N 920 525 920 565 {lab=VSS}
C {lab_pin.sym} 920 565 0 1 {name=l10 lab=VSS}
N 880 495 840 495 {lab=IBIAS}
C {lab_pin.sym} 840 495 0 0 {name=l11 lab=IBIAS}
N 920 495 1020 495 {lab=VSS}
C {lab_pin.sym} 1020 495 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 495 0 0 {name=O3
model=sg13_hv_nmos
spiceprefix=X
w=4u
l=10u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 465 1240 425 {lab=IB3}
C {lab_pin.sym} 1240 425 0 1 {name=l13 lab=IB3}
N 1240 525 1240 565 {lab=VSS}
C {lab_pin.sym} 1240 565 0 1 {name=l14 lab=VSS}
N 1200 495 1160 495 {lab=IBIAS}
C {lab_pin.sym} 1160 495 0 0 {name=l15 lab=IBIAS}
N 1240 495 1340 495 {lab=VSS}
C {lab_pin.sym} 1340 495 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 495 0 0 {name=O4
model=sg13_hv_nmos
spiceprefix=X
w=4u
l=10u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 465 1560 425 {lab=IB4}
C {lab_pin.sym} 1560 425 0 1 {name=l17 lab=IB4}
N 1560 525 1560 565 {lab=VSS}
C {lab_pin.sym} 1560 565 0 1 {name=l18 lab=VSS}
N 1520 495 1480 495 {lab=IBIAS}
C {lab_pin.sym} 1480 495 0 0 {name=l19 lab=IBIAS}
N 1560 495 1660 495 {lab=VSS}
C {lab_pin.sym} 1660 495 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 495 0 0 {name=O5
model=sg13_hv_nmos
spiceprefix=X
w=4u
l=10u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 465 1880 425 {lab=IB5}
C {lab_pin.sym} 1880 425 0 1 {name=l21 lab=IB5}
N 1880 525 1880 565 {lab=VSS}
C {lab_pin.sym} 1880 565 0 1 {name=l22 lab=VSS}
N 1840 495 1800 495 {lab=IBIAS}
C {lab_pin.sym} 1800 495 0 0 {name=l23 lab=IBIAS}
N 1880 495 1980 495 {lab=VSS}
C {lab_pin.sym} 1980 495 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 495 0 0 {name=O6
model=sg13_hv_nmos
spiceprefix=X
w=4u
l=10u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 465 2200 425 {lab=IB6}
C {lab_pin.sym} 2200 425 0 1 {name=l25 lab=IB6}
N 2200 525 2200 565 {lab=VSS}
C {lab_pin.sym} 2200 565 0 1 {name=l26 lab=VSS}
N 2160 495 2120 495 {lab=IBIAS}
C {lab_pin.sym} 2120 495 0 0 {name=l27 lab=IBIAS}
N 2200 495 2300 495 {lab=VSS}
C {lab_pin.sym} 2300 495 0 1 {name=l28 lab=VSS}
T {wire load estimate: IBIAS gate line to the six outputs across the chip, ~1 mm of Metal2} 500 685 0 0 0.3 0.3 {}
C {capa.sym} 580 810 0 0 {name=CW
value=100f
m=1}
N 580 780 580 740 {lab=IBIAS}
C {lab_pin.sym} 580 740 0 1 {name=l29 lab=IBIAS}
N 580 840 580 880 {lab=VSS}
C {lab_pin.sym} 580 880 0 1 {name=l30 lab=VSS}
