v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nsw_pt: ground switch of a transducer terminal (NSW_SP: PT_N to 0, NSW_SN: PT_P to 0).
It carries only the transducer current (13 uA) and, in an over-voltage crowbar, C_P's
discharge; during energize and flip the loop current bypasses it.
Ports: D  transducer terminal
       G  gate, V_DDA-domain logic, high = closed
       VSS ground (source and substrate)} 0 -160 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_D lab=D}
C {ipin.sym} 0 80 0 0 {name=p_G lab=G}
C {iopin.sym} 0 120 0 0 {name=p_VSS lab=VSS}
T {R_on budget 50 ohm: 1.67 kohm.um at V_gs 2.5 V, 60 um gives 28 ohm at tt with room for
ss_hot; 4 fingers of 15 um} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 180 0 0 {name=M
model=sg13_hv_nmos
spiceprefix=X
w=60u
l=0.45u
ng=4
m=1
as=15.9p
ad=11.4p
ps=92.12u
pd=61.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 150 600 110 {lab=D}
C {lab_pin.sym} 600 110 0 1 {name=l1 lab=D}
N 600 210 600 250 {lab=VSS}
C {lab_pin.sym} 600 250 0 1 {name=l2 lab=VSS}
N 560 180 520 180 {lab=G}
C {lab_pin.sym} 520 180 0 0 {name=l3 lab=G}
N 600 180 700 180 {lab=VSS}
C {lab_pin.sym} 700 180 0 1 {name=l4 lab=VSS}
