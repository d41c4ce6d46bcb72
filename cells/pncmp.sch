v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pncmp: polarity comparator PN = (PT_P > PT_N) with inputs up to 3.3 V on a 1.2 V supply.
Winner-take-all from the inputs themselves: two HV NMOS followers share a tail node that
the bias block sinks (10 nA at IB, its compliance 0.2 to 3.6 V); the follower on the
higher terminal takes the current (being 0.3 V higher gives e^(0.3 / n U_T) ~ 5000 : 1).
Each follower's current comes from its own terminal through a PMOS diode (well tied to
that terminal), whose copy is folded to ground and compared in the VDD domain.
Valid while max(PT_P, PT_N) >= ~0.9 V (tail within the bias block's compliance); after a
flip PT_P + PT_N = V_m, so the common mode is 1.2 V or more. Below that MLK's leakage holds
Q low (PN high, PT_P's side), the polarity in which the circuit leaves reset.
Current: 10 nA tail and up to 10 nA of copy from the higher terminal, up to 10 nA from VDD.} 0 -295 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_PT_P lab=PT_P}
C {iopin.sym} 0 80 0 0 {name=p_PT_N lab=PT_N}
C {opin.sym} 0 120 0 0 {name=p_PN lab=PN}
C {iopin.sym} 0 160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} 0 240 0 0 {name=p_IB lab=IB}
T {followers 2/1 um} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 165 0 0 {name=MNP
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
N 600 135 600 95 {lab=XP}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=XP}
N 600 195 600 235 {lab=IB}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=IB}
N 560 165 520 165 {lab=PT_P}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=PT_P}
N 600 165 700 165 {lab=VSS}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 165 0 0 {name=MNN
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
N 920 135 920 95 {lab=XN}
C {lab_pin.sym} 920 95 0 1 {name=l5 lab=XN}
N 920 195 920 235 {lab=IB}
C {lab_pin.sym} 920 235 0 1 {name=l6 lab=IB}
N 880 165 840 165 {lab=PT_N}
C {lab_pin.sym} 840 165 0 0 {name=l7 lab=PT_N}
N 920 165 1020 165 {lab=VSS}
C {lab_pin.sym} 1020 165 0 1 {name=l8 lab=VSS}
T {PMOS diodes and their copies, 1/2 um, wells on their own terminal} 500 355 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 480 0 0 {name=MPP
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
N 600 450 600 410 {lab=PT_P}
C {lab_pin.sym} 600 410 0 1 {name=l9 lab=PT_P}
N 600 510 600 550 {lab=XP}
C {lab_pin.sym} 600 550 0 1 {name=l10 lab=XP}
N 560 480 520 480 {lab=XP}
C {lab_pin.sym} 520 480 0 0 {name=l11 lab=XP}
N 600 480 700 480 {lab=PT_P}
C {lab_pin.sym} 700 480 0 1 {name=l12 lab=PT_P}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=MPP2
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
N 920 450 920 410 {lab=PT_P}
C {lab_pin.sym} 920 410 0 1 {name=l13 lab=PT_P}
N 920 510 920 550 {lab=YP}
C {lab_pin.sym} 920 550 0 1 {name=l14 lab=YP}
N 880 480 840 480 {lab=XP}
C {lab_pin.sym} 840 480 0 0 {name=l15 lab=XP}
N 920 480 1020 480 {lab=PT_P}
C {lab_pin.sym} 1020 480 0 1 {name=l16 lab=PT_P}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 480 0 0 {name=MPN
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
N 1240 450 1240 410 {lab=PT_N}
C {lab_pin.sym} 1240 410 0 1 {name=l17 lab=PT_N}
N 1240 510 1240 550 {lab=XN}
C {lab_pin.sym} 1240 550 0 1 {name=l18 lab=XN}
N 1200 480 1160 480 {lab=XN}
C {lab_pin.sym} 1160 480 0 0 {name=l19 lab=XN}
N 1240 480 1340 480 {lab=PT_N}
C {lab_pin.sym} 1340 480 0 1 {name=l20 lab=PT_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 480 0 0 {name=MPN2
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
N 1560 450 1560 410 {lab=PT_N}
C {lab_pin.sym} 1560 410 0 1 {name=l21 lab=PT_N}
N 1560 510 1560 550 {lab=YN}
C {lab_pin.sym} 1560 550 0 1 {name=l22 lab=YN}
N 1520 480 1480 480 {lab=XN}
C {lab_pin.sym} 1480 480 0 0 {name=l23 lab=XN}
N 1560 480 1660 480 {lab=PT_N}
C {lab_pin.sym} 1660 480 0 1 {name=l24 lab=PT_N}
T {folded to ground: NMOS diodes 1/2 um and mirrors} 500 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 795 0 0 {name=MYP
model=sg13_hv_nmos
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
N 600 765 600 725 {lab=YP}
C {lab_pin.sym} 600 725 0 1 {name=l25 lab=YP}
N 600 825 600 865 {lab=VSS}
C {lab_pin.sym} 600 865 0 1 {name=l26 lab=VSS}
N 560 795 520 795 {lab=YP}
C {lab_pin.sym} 520 795 0 0 {name=l27 lab=YP}
N 600 795 700 795 {lab=VSS}
C {lab_pin.sym} 700 795 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 795 0 0 {name=MYN
model=sg13_hv_nmos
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
N 920 765 920 725 {lab=YN}
C {lab_pin.sym} 920 725 0 1 {name=l29 lab=YN}
N 920 825 920 865 {lab=VSS}
C {lab_pin.sym} 920 865 0 1 {name=l30 lab=VSS}
N 880 795 840 795 {lab=YN}
C {lab_pin.sym} 840 795 0 0 {name=l31 lab=YN}
N 920 795 1020 795 {lab=VSS}
C {lab_pin.sym} 1020 795 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 795 0 0 {name=MLK
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 765 1880 725 {lab=Q}
C {lab_pin.sym} 1880 725 0 1 {name=l90 lab=Q}
N 1880 825 1880 865 {lab=VSS}
C {lab_pin.sym} 1880 865 0 1 {name=l91 lab=VSS}
N 1840 795 1800 795 {lab=VSS}
C {lab_pin.sym} 1800 795 0 0 {name=l92 lab=VSS}
N 1880 795 1980 795 {lab=VSS}
C {lab_pin.sym} 1980 795 0 1 {name=l93 lab=VSS}
T {off LV NMOS 1/0.13 um: its leakage (~pA, nA at ff_hot) outweighs the
matched leakages of MQP and MPQ, so Q rests low (PN high) while both
terminals are near ground instead of drifting mid-rail for ms} 1800 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 795 0 0 {name=MQP
model=sg13_hv_nmos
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
N 1240 765 1240 725 {lab=Q}
C {lab_pin.sym} 1240 725 0 1 {name=l33 lab=Q}
N 1240 825 1240 865 {lab=VSS}
C {lab_pin.sym} 1240 865 0 1 {name=l34 lab=VSS}
N 1200 795 1160 795 {lab=YP}
C {lab_pin.sym} 1160 795 0 0 {name=l35 lab=YP}
N 1240 795 1340 795 {lab=VSS}
C {lab_pin.sym} 1340 795 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 795 0 0 {name=MWN
model=sg13_hv_nmos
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
N 1560 765 1560 725 {lab=W}
C {lab_pin.sym} 1560 725 0 1 {name=l37 lab=W}
N 1560 825 1560 865 {lab=VSS}
C {lab_pin.sym} 1560 865 0 1 {name=l38 lab=VSS}
N 1520 795 1480 795 {lab=YN}
C {lab_pin.sym} 1480 795 0 0 {name=l39 lab=YN}
N 1560 795 1660 795 {lab=VSS}
C {lab_pin.sym} 1660 795 0 1 {name=l40 lab=VSS}
T {I_N brought up to VDD (PMOS diode and copy, 1/2 um) and compared with I_P on Q:
Q low when I_P > I_N} 500 985 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1125 0 0 {name=MPW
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
N 600 1095 600 1055 {lab=VDD}
C {lab_pin.sym} 600 1055 0 1 {name=l41 lab=VDD}
N 600 1155 600 1195 {lab=W}
C {lab_pin.sym} 600 1195 0 1 {name=l42 lab=W}
N 560 1125 520 1125 {lab=W}
C {lab_pin.sym} 520 1125 0 0 {name=l43 lab=W}
N 600 1125 700 1125 {lab=VDD}
C {lab_pin.sym} 700 1125 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1125 0 0 {name=MPQ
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
N 920 1095 920 1055 {lab=VDD}
C {lab_pin.sym} 920 1055 0 1 {name=l45 lab=VDD}
N 920 1155 920 1195 {lab=Q}
C {lab_pin.sym} 920 1195 0 1 {name=l46 lab=Q}
N 880 1125 840 1125 {lab=W}
C {lab_pin.sym} 840 1125 0 0 {name=l47 lab=W}
N 920 1125 1020 1125 {lab=VDD}
C {lab_pin.sym} 1020 1125 0 1 {name=l48 lab=VDD}
T {output: three inverters, the first long (little crowbar while Q moves at nA)} 500 1315 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1440 0 0 {name=I1P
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
N 600 1410 600 1370 {lab=VDD}
C {lab_pin.sym} 600 1370 0 1 {name=l49 lab=VDD}
N 600 1470 600 1510 {lab=R1}
C {lab_pin.sym} 600 1510 0 1 {name=l50 lab=R1}
N 560 1440 520 1440 {lab=Q}
C {lab_pin.sym} 520 1440 0 0 {name=l51 lab=Q}
N 600 1440 700 1440 {lab=VDD}
C {lab_pin.sym} 700 1440 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1440 0 0 {name=I1N
model=sg13_hv_nmos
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
N 920 1410 920 1370 {lab=R1}
C {lab_pin.sym} 920 1370 0 1 {name=l53 lab=R1}
N 920 1470 920 1510 {lab=VSS}
C {lab_pin.sym} 920 1510 0 1 {name=l54 lab=VSS}
N 880 1440 840 1440 {lab=Q}
C {lab_pin.sym} 840 1440 0 0 {name=l55 lab=Q}
N 920 1440 1020 1440 {lab=VSS}
C {lab_pin.sym} 1020 1440 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1440 0 0 {name=I2P
model=sg13_hv_pmos
spiceprefix=X
w=0.6u
l=0.45u
ng=1
m=1
as=0.18p
ad=0.18p
ps=1.8u
pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1410 1240 1370 {lab=VDD}
C {lab_pin.sym} 1240 1370 0 1 {name=l57 lab=VDD}
N 1240 1470 1240 1510 {lab=R2}
C {lab_pin.sym} 1240 1510 0 1 {name=l58 lab=R2}
N 1200 1440 1160 1440 {lab=R1}
C {lab_pin.sym} 1160 1440 0 0 {name=l59 lab=R1}
N 1240 1440 1340 1440 {lab=VDD}
C {lab_pin.sym} 1340 1440 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1440 0 0 {name=I2N
model=sg13_hv_nmos
spiceprefix=X
w=0.3u
l=0.45u
ng=1
m=1
as=0.09p
ad=0.09p
ps=1.2u
pd=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1410 1560 1370 {lab=R2}
C {lab_pin.sym} 1560 1370 0 1 {name=l61 lab=R2}
N 1560 1470 1560 1510 {lab=VSS}
C {lab_pin.sym} 1560 1510 0 1 {name=l62 lab=VSS}
N 1520 1440 1480 1440 {lab=R1}
C {lab_pin.sym} 1480 1440 0 0 {name=l63 lab=R1}
N 1560 1440 1660 1440 {lab=VSS}
C {lab_pin.sym} 1660 1440 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 1440 0 0 {name=I3P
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
N 1880 1410 1880 1370 {lab=VDD}
C {lab_pin.sym} 1880 1370 0 1 {name=l65 lab=VDD}
N 1880 1470 1880 1510 {lab=PN}
C {lab_pin.sym} 1880 1510 0 1 {name=l66 lab=PN}
N 1840 1440 1800 1440 {lab=R2}
C {lab_pin.sym} 1800 1440 0 0 {name=l67 lab=R2}
N 1880 1440 1980 1440 {lab=VDD}
C {lab_pin.sym} 1980 1440 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1440 0 0 {name=I3N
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
N 2200 1410 2200 1370 {lab=PN}
C {lab_pin.sym} 2200 1370 0 1 {name=l69 lab=PN}
N 2200 1470 2200 1510 {lab=VSS}
C {lab_pin.sym} 2200 1510 0 1 {name=l70 lab=VSS}
N 2160 1440 2120 1440 {lab=R2}
C {lab_pin.sym} 2120 1440 0 0 {name=l71 lab=R2}
N 2200 1440 2300 1440 {lab=VSS}
C {lab_pin.sym} 2300 1440 0 1 {name=l72 lab=VSS}
