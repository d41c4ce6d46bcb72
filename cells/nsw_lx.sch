v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nsw_lx: ground switch of an inductor node (NSW_BP: LX_P to 0, NSW_BN: LX_N to 0).
Ports: D  inductor node
       G  gate, V_DDA-domain logic, high = closed
       VSS ground (source and substrate)} 0 -130 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_D lab=D}
C {ipin.sym} 0 80 0 0 {name=p_G lab=G}
C {iopin.sym} 0 120 0 0 {name=p_VSS lab=VSS}
T {R_on budget 2.5 ohm at V_gs = V_DDA = 2.5 V: 1.67 kohm.um at tt, 800 um gives 2.1 ohm,
margin for ss_hot; 40 fingers of 20 um} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 180 0 0 {name=M
model=sg13_hv_nmos
spiceprefix=X
w=800u
l=0.45u
ng=40
m=1
as=158p
ad=152p
ps=855.8u
pd=815.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 150 600 110 {lab=D}
C {lab_pin.sym} 600 110 0 1 {name=l1 lab=D}
N 600 210 600 250 {lab=VSS}
C {lab_pin.sym} 600 250 0 1 {name=l2 lab=VSS}
N 560 180 520 180 {lab=G}
C {lab_pin.sym} 520 180 0 0 {name=l3 lab=G}
N 600 180 700 180 {lab=VSS}
C {lab_pin.sym} 700 180 0 1 {name=l4 lab=VSS}
