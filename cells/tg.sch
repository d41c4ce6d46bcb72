v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg: flip/energize switch between a transducer terminal and an inductor node.
Series rppd sets most of the flip loop resistance on purpose:
its +170 ppm/K and +-10 % are known, the switch's share is kept small.} 0 -205 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_PT lab=PT}
C {iopin.sym} 0 80 0 0 {name=p_LX lab=LX}
C {ipin.sym} 0 120 0 0 {name=p_G lab=G}
C {ipin.sym} 0 160 0 0 {name=p_GB lab=GB}
C {iopin.sym} 0 200 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} 0 240 0 0 {name=p_VSS lab=VSS}
T {rppd 260 ohm/sq: 200 um wide x 3.6 um long = 4.7 ohm + 0.35 ohm heads (trimmed on the flip:
0.708 at ss_hot and 0.779 at ff_cold with 3.5 um; the window is 0.70 to 0.775); 200 um keeps
24 mA peak at 0.12 mA/um of width} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 580 195 0 0 {name=R
model=rppd
spiceprefix=X
w=200u
l=3.6u
b=0
m=1
body=VSS}
N 580 165 580 125 {lab=PT}
C {lab_pin.sym} 580 125 0 1 {name=l1 lab=PT}
N 580 225 580 265 {lab=M}
C {lab_pin.sym} 580 265 0 1 {name=l2 lab=M}
T {NMOS carries the mid-swing (1.35 V, V_gs 1.35 V with body effect): 5.98 kohm.um at tt,
5000 um gives 1.2 ohm alone, so the switch's corner spread stays inside the loop window
(16.0 to 21.8 ohm) beside rppd's +-10 % and the inductor's tempco; 20 um fingers} 500 385 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 540 0 0 {name=MN
model=sg13_hv_nmos
spiceprefix=X
w=5000u
l=0.45u
ng=250
m=1
as=956p
ad=950p
ps=5136u
pd=5095u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 510 600 470 {lab=M}
C {lab_pin.sym} 600 470 0 1 {name=l3 lab=M}
N 600 570 600 610 {lab=LX}
C {lab_pin.sym} 600 610 0 1 {name=l4 lab=LX}
N 560 540 520 540 {lab=G}
C {lab_pin.sym} 520 540 0 0 {name=l5 lab=G}
N 600 540 700 540 {lab=VSS}
C {lab_pin.sym} 700 540 0 1 {name=l6 lab=VSS}
T {PMOS carries the top third of the swing (2.4 V: 7.4 kohm.um at tt), where the NMOS has
no overdrive left; 3000 um keeps the sin^2-weighted loop resistance of the flip near the
mid-swing figure; 20 um fingers} 500 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 885 0 0 {name=MP
model=sg13_hv_pmos
spiceprefix=X
w=3000u
l=0.45u
ng=150
m=1
as=576p
ad=570p
ps=3098u
pd=3057u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 855 600 815 {lab=LX}
C {lab_pin.sym} 600 815 0 1 {name=l7 lab=LX}
N 600 915 600 955 {lab=M}
C {lab_pin.sym} 600 955 0 1 {name=l8 lab=M}
N 560 885 520 885 {lab=GB}
C {lab_pin.sym} 520 885 0 0 {name=l9 lab=GB}
N 600 885 700 885 {lab=VDDA}
C {lab_pin.sym} 700 885 0 1 {name=l10 lab=VDDA}
