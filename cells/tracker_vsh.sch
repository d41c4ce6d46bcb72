v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tracker_vsh: level shift of V_H for the peak detector.
V_H reaches V_DDA, above the tracker's input range (VSUP - 0.75 V): an HV NMOS source
follower moves it down by one V_GS with body effect (~1.0 V at 2 V source, 1.3 nA).
Its gain (~0.8, body effect) scales the trip referred to V_H by 1/0.8.} 0 -190 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_VH lab=VH}
C {opin.sym} 0 80 0 0 {name=p_VHS lab=VHS}
C {iopin.sym} 0 120 0 0 {name=p_VSUP lab=VSUP}
C {iopin.sym} 0 160 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} 0 200 0 0 {name=p_VBP lab=VBP}
T {follower 2/1 um: drain at V_DDA, V_DS >= 0.7 V even at V_H = V_DDA} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 165 0 0 {name=MF
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 135 600 95 {lab=VSUP}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=VSUP}
N 600 195 600 235 {lab=VHS}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=VHS}
N 560 165 520 165 {lab=VH}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=VH}
N 600 165 700 165 {lab=VSS}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=VSS}
T {bias branch: ~2.5 nA PMOS copy (0.3/4 um against the 2/4 um, 10 nA reference; narrow
devices copy ~20 % high) into an NMOS diode} 500 355 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 495 0 0 {name=MPB
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=4u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 465 600 425 {lab=VSUP}
C {lab_pin.sym} 600 425 0 1 {name=l5 lab=VSUP}
N 600 525 600 565 {lab=BN}
C {lab_pin.sym} 600 565 0 1 {name=l6 lab=BN}
N 560 495 520 495 {lab=VBP}
C {lab_pin.sym} 520 495 0 0 {name=l7 lab=VBP}
N 600 495 700 495 {lab=VSUP}
C {lab_pin.sym} 700 495 0 1 {name=l8 lab=VSUP}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 495 0 0 {name=MNB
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
N 920 465 920 425 {lab=BN}
C {lab_pin.sym} 920 425 0 1 {name=l9 lab=BN}
N 920 525 920 565 {lab=VSS}
C {lab_pin.sym} 920 565 0 1 {name=l10 lab=VSS}
N 880 495 840 495 {lab=BN}
C {lab_pin.sym} 840 495 0 0 {name=l11 lab=BN}
N 920 495 1020 495 {lab=VSS}
C {lab_pin.sym} 1020 495 0 1 {name=l12 lab=VSS}
T {follower sink: half the diode, ~1.3 nA: slews its node (~100 fF, the tracker's input
pair) at 13 V/ms, 20 times the fastest fall of V_H (0.57 V/ms)} 500 685 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 825 0 0 {name=MNS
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
N 600 795 600 755 {lab=VHS}
C {lab_pin.sym} 600 755 0 1 {name=l13 lab=VHS}
N 600 855 600 895 {lab=VSS}
C {lab_pin.sym} 600 895 0 1 {name=l14 lab=VSS}
N 560 825 520 825 {lab=BN}
C {lab_pin.sym} 520 825 0 0 {name=l15 lab=BN}
N 600 825 700 825 {lab=VSS}
C {lab_pin.sym} 700 825 0 1 {name=l16 lab=VSS}
