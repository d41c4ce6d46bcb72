v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap: HV MOS decoupling capacitor for V_DDA.
Gate on the rail, channel to ground; V_DDA >= 1.5 V keeps it in strong inversion.} 0 -115 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_P lab=P}
C {iopin.sym} 0 80 0 0 {name=p_VSS lab=VSS}
T {25,800 um^2 of 7.4 nm gate oxide: about 120 pF (80 pF gave 0.34 to 0.38 V of droop when
the flip switches' PMOS gates are pulled up, bench maxsel); 8.6 um channels keep the
series resistance near 1 ohm (time constant below 0.2 ns); 60 fingers of 50 um} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 195 0 0 {name=M
model=sg13_hv_nmos
spiceprefix=X
w=3000u
l=8.6u
ng=60
m=1
as=585p
ad=570p
ps=3123u
pd=3023u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 165 600 125 {lab=VSS}
C {lab_pin.sym} 600 125 0 1 {name=l1 lab=VSS}
N 600 225 600 265 {lab=VSS}
C {lab_pin.sym} 600 265 0 1 {name=l2 lab=VSS}
N 560 195 520 195 {lab=P}
C {lab_pin.sym} 520 195 0 0 {name=l3 lab=P}
N 600 195 700 195 {lab=VSS}
C {lab_pin.sym} 700 195 0 1 {name=l4 lab=VSS}
