v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdiv: V_DIV = V_H / 8 for the V_m track-and-hold and the over-voltage guard.
rhigh string of 8 equal units (7 over 1, so the ratio rests on matching, not on the
sheet value): 5 Mohm each, 40 Mohm in all: 68 nA at 2.7 V (tt), 90 nA at 2.7 V with the
low resistance corner (rhigh -25 %) hot (-10 %) is the limit.
MIM compensation with equal units, C_bot : C_top = 7 : 1 = R_top : R_bot, so the ratio is
flat in frequency and a step on V_H reaches V_DIV at once; C_bot = 11.4 pF (>= 10 pF
also at the -10 % cap corner), C_top = 1.63 pF.} 0 -235 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_VH lab=VH}
C {opin.sym} 0 80 0 0 {name=p_VDIV lab=VDIV}
C {iopin.sym} 0 120 0 0 {name=p_VSS lab=VSS}
T {5 Mohm = 1360 ohm/sq x 1691 um / 0.46 um (effective width); 0.5 um wide, bends in layout.
Each unit has ~80 fF to its body; with all bodies on ground the top string sags between
the resistive and the capacitive ratio (a 14 % dip near 10 kHz and a 150 us tail after a
step). Units 5 and 6 sit in an n-well tied to V_H, which balances the parasitic current
to first order (their weights 9/16 + 11/16 against the string's 329/256): ratio within
+-2 % to 1 MHz, and a step settles to 0.5 mV at once.} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 580 240 0 0 {name=R1
model=rhigh
spiceprefix=X
w=0.5u
l=1691u
b=0
m=1
body=VSS}
N 580 210 580 170 {lab=VH}
C {lab_pin.sym} 580 170 0 1 {name=l1 lab=VH}
N 580 270 580 310 {lab=N1}
C {lab_pin.sym} 580 310 0 1 {name=l2 lab=N1}
C {sg13g2_pr/rhigh.sym} 900 240 0 0 {name=R2
model=rhigh
spiceprefix=X
w=0.5u
l=1691u
b=0
m=1
body=VSS}
N 900 210 900 170 {lab=N1}
C {lab_pin.sym} 900 170 0 1 {name=l3 lab=N1}
N 900 270 900 310 {lab=N2}
C {lab_pin.sym} 900 310 0 1 {name=l4 lab=N2}
C {sg13g2_pr/rhigh.sym} 1220 240 0 0 {name=R3
model=rhigh
spiceprefix=X
w=0.5u
l=1691u
b=0
m=1
body=VSS}
N 1220 210 1220 170 {lab=N2}
C {lab_pin.sym} 1220 170 0 1 {name=l5 lab=N2}
N 1220 270 1220 310 {lab=N3}
C {lab_pin.sym} 1220 310 0 1 {name=l6 lab=N3}
C {sg13g2_pr/rhigh.sym} 1540 240 0 0 {name=R4
model=rhigh
spiceprefix=X
w=0.5u
l=1691u
b=0
m=1
body=VSS}
N 1540 210 1540 170 {lab=N3}
C {lab_pin.sym} 1540 170 0 1 {name=l7 lab=N3}
N 1540 270 1540 310 {lab=N4}
C {lab_pin.sym} 1540 310 0 1 {name=l8 lab=N4}
C {sg13g2_pr/rhigh.sym} 1860 240 0 0 {name=R5
model=rhigh
spiceprefix=X
w=0.5u
l=1691u
b=0
m=1
body=VH}
N 1860 210 1860 170 {lab=N4}
C {lab_pin.sym} 1860 170 0 1 {name=l9 lab=N4}
N 1860 270 1860 310 {lab=N5}
C {lab_pin.sym} 1860 310 0 1 {name=l10 lab=N5}
C {sg13g2_pr/rhigh.sym} 2180 240 0 0 {name=R6
model=rhigh
spiceprefix=X
w=0.5u
l=1691u
b=0
m=1
body=VH}
N 2180 210 2180 170 {lab=N5}
C {lab_pin.sym} 2180 170 0 1 {name=l11 lab=N5}
N 2180 270 2180 310 {lab=N6}
C {lab_pin.sym} 2180 310 0 1 {name=l12 lab=N6}
C {sg13g2_pr/rhigh.sym} 580 480 0 0 {name=R7
model=rhigh
spiceprefix=X
w=0.5u
l=1691u
b=0
m=1
body=VSS}
N 580 450 580 410 {lab=N6}
C {lab_pin.sym} 580 410 0 1 {name=l13 lab=N6}
N 580 510 580 550 {lab=VDIV}
C {lab_pin.sym} 580 550 0 1 {name=l14 lab=VDIV}
C {sg13g2_pr/rhigh.sym} 900 480 0 0 {name=R8
model=rhigh
spiceprefix=X
w=0.5u
l=1691u
b=0
m=1
body=VSS}
N 900 450 900 410 {lab=VDIV}
C {lab_pin.sym} 900 410 0 1 {name=l15 lab=VDIV}
N 900 510 900 550 {lab=VSS}
C {lab_pin.sym} 900 550 0 1 {name=l16 lab=VSS}
T {eight equal 33 x 33 um MIM units (1.63 pF each): one on top, seven below} 500 670 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 580 795 0 0 {name=CT
model=cap_cmim
spiceprefix=X
w=33u
l=33u
m=1}
N 580 765 580 725 {lab=VH}
C {lab_pin.sym} 580 725 0 1 {name=l17 lab=VH}
N 580 825 580 865 {lab=VDIV}
C {lab_pin.sym} 580 865 0 1 {name=l18 lab=VDIV}
C {sg13g2_pr/cap_cmim.sym} 900 795 0 0 {name=CB1
model=cap_cmim
spiceprefix=X
w=33u
l=33u
m=1}
N 900 765 900 725 {lab=VDIV}
C {lab_pin.sym} 900 725 0 1 {name=l19 lab=VDIV}
N 900 825 900 865 {lab=VSS}
C {lab_pin.sym} 900 865 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1220 795 0 0 {name=CB2
model=cap_cmim
spiceprefix=X
w=33u
l=33u
m=1}
N 1220 765 1220 725 {lab=VDIV}
C {lab_pin.sym} 1220 725 0 1 {name=l21 lab=VDIV}
N 1220 825 1220 865 {lab=VSS}
C {lab_pin.sym} 1220 865 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1540 795 0 0 {name=CB3
model=cap_cmim
spiceprefix=X
w=33u
l=33u
m=1}
N 1540 765 1540 725 {lab=VDIV}
C {lab_pin.sym} 1540 725 0 1 {name=l23 lab=VDIV}
N 1540 825 1540 865 {lab=VSS}
C {lab_pin.sym} 1540 865 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1860 795 0 0 {name=CB4
model=cap_cmim
spiceprefix=X
w=33u
l=33u
m=1}
N 1860 765 1860 725 {lab=VDIV}
C {lab_pin.sym} 1860 725 0 1 {name=l25 lab=VDIV}
N 1860 825 1860 865 {lab=VSS}
C {lab_pin.sym} 1860 865 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2180 795 0 0 {name=CB5
model=cap_cmim
spiceprefix=X
w=33u
l=33u
m=1}
N 2180 765 2180 725 {lab=VDIV}
C {lab_pin.sym} 2180 725 0 1 {name=l27 lab=VDIV}
N 2180 825 2180 865 {lab=VSS}
C {lab_pin.sym} 2180 865 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 580 1035 0 0 {name=CB6
model=cap_cmim
spiceprefix=X
w=33u
l=33u
m=1}
N 580 1005 580 965 {lab=VDIV}
C {lab_pin.sym} 580 965 0 1 {name=l29 lab=VDIV}
N 580 1065 580 1105 {lab=VSS}
C {lab_pin.sym} 580 1105 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1035 0 0 {name=CB7
model=cap_cmim
spiceprefix=X
w=33u
l=33u
m=1}
N 900 1005 900 965 {lab=VDIV}
C {lab_pin.sym} 900 965 0 1 {name=l31 lab=VDIV}
N 900 1065 900 1105 {lab=VSS}
C {lab_pin.sym} 900 1105 0 1 {name=l32 lab=VSS}
