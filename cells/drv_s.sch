v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_s: gate driver of one transducer ground switch (SP or SN).
G = S + !OK: the switch closes on its phase and while VDD is not good (RST_N grounds PT,
and at power-up PT is held at ground until the sequencer can drive).
Ports: SB complement of the phase from lshift; OK from vddok; G switch gate
       (V_DDA = closed); VDDA driver supply; VSS ground} 0 -115 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_SB lab=SB}
C {ipin.sym} 0 80 0 0 {name=p_OK lab=OK}
C {opin.sym} 0 120 0 0 {name=p_G lab=G}
C {iopin.sym} 0 160 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} 0 200 0 0 {name=p_VSS lab=VSS}
T {NAND2: G' = !(SB and OK)} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 165 0 0 {name=NA1
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 135 600 95 {lab=NB}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=NB}
N 600 195 600 235 {lab=N1}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=N1}
N 560 165 520 165 {lab=SB}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=SB}
N 600 165 700 165 {lab=VSS}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 165 0 0 {name=NA2
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 135 920 95 {lab=N1}
C {lab_pin.sym} 920 95 0 1 {name=l5 lab=N1}
N 920 195 920 235 {lab=VSS}
C {lab_pin.sym} 920 235 0 1 {name=l6 lab=VSS}
N 880 165 840 165 {lab=OK}
C {lab_pin.sym} 840 165 0 0 {name=l7 lab=OK}
N 920 165 1020 165 {lab=VSS}
C {lab_pin.sym} 1020 165 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 165 0 0 {name=NA3
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 135 1240 95 {lab=VDDA}
C {lab_pin.sym} 1240 95 0 1 {name=l9 lab=VDDA}
N 1240 195 1240 235 {lab=NB}
C {lab_pin.sym} 1240 235 0 1 {name=l10 lab=NB}
N 1200 165 1160 165 {lab=SB}
C {lab_pin.sym} 1160 165 0 0 {name=l11 lab=SB}
N 1240 165 1340 165 {lab=VDDA}
C {lab_pin.sym} 1340 165 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 165 0 0 {name=NA4
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 135 1560 95 {lab=VDDA}
C {lab_pin.sym} 1560 95 0 1 {name=l13 lab=VDDA}
N 1560 195 1560 235 {lab=NB}
C {lab_pin.sym} 1560 235 0 1 {name=l14 lab=NB}
N 1520 165 1480 165 {lab=OK}
C {lab_pin.sym} 1480 165 0 0 {name=l15 lab=OK}
N 1560 165 1660 165 {lab=VDDA}
C {lab_pin.sym} 1660 165 0 1 {name=l16 lab=VDDA}
T {two inverters to the 60 um switch (about 0.2 pF)} 500 355 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 480 0 0 {name=B1N
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 450 600 410 {lab=N2}
C {lab_pin.sym} 600 410 0 1 {name=l17 lab=N2}
N 600 510 600 550 {lab=VSS}
C {lab_pin.sym} 600 550 0 1 {name=l18 lab=VSS}
N 560 480 520 480 {lab=NB}
C {lab_pin.sym} 520 480 0 0 {name=l19 lab=NB}
N 600 480 700 480 {lab=VSS}
C {lab_pin.sym} 700 480 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=B1P
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 450 920 410 {lab=VDDA}
C {lab_pin.sym} 920 410 0 1 {name=l21 lab=VDDA}
N 920 510 920 550 {lab=N2}
C {lab_pin.sym} 920 550 0 1 {name=l22 lab=N2}
N 880 480 840 480 {lab=NB}
C {lab_pin.sym} 840 480 0 0 {name=l23 lab=NB}
N 920 480 1020 480 {lab=VDDA}
C {lab_pin.sym} 1020 480 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 480 0 0 {name=B2N
model=sg13_hv_nmos
spiceprefix=X
w=8u
l=0.45u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 450 1240 410 {lab=G}
C {lab_pin.sym} 1240 410 0 1 {name=l25 lab=G}
N 1240 510 1240 550 {lab=VSS}
C {lab_pin.sym} 1240 550 0 1 {name=l26 lab=VSS}
N 1200 480 1160 480 {lab=N2}
C {lab_pin.sym} 1160 480 0 0 {name=l27 lab=N2}
N 1240 480 1340 480 {lab=VSS}
C {lab_pin.sym} 1340 480 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 480 0 0 {name=B2P
model=sg13_hv_pmos
spiceprefix=X
w=16u
l=0.45u
ng=1
m=1
as=5.44p
ad=5.44p
ps=32.68u
pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 450 1560 410 {lab=VDDA}
C {lab_pin.sym} 1560 410 0 1 {name=l29 lab=VDDA}
N 1560 510 1560 550 {lab=G}
C {lab_pin.sym} 1560 550 0 1 {name=l30 lab=G}
N 1520 480 1480 480 {lab=N2}
C {lab_pin.sym} 1480 480 0 0 {name=l31 lab=N2}
N 1560 480 1660 480 {lab=VDDA}
C {lab_pin.sym} 1660 480 0 1 {name=l32 lab=VDDA}
