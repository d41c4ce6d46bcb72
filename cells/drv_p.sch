v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_p: gate driver of one output PMOS (PSW_BP or PSW_BN), with its interlock.
The PMOS closes only on its own B phase (BO) with OK high, A sensed open (AOFFD, which
follows A's opening by about 1.5 ns, the same signal as the phase's NMOS waits for) and the
ground switch on the same node sensed open (NOFF); it opens at once when any falls.
POFF rises once its gate is above about V_DDA - 0.8 V, which lets that node's park close.
Ports: BO own B phase from lshift; OK from vddok; AOFFD from drv_a; NOFF from drv_n of
       this node; GB switch gate (0 = closed); POFF high = switch sensed open
       VDDA driver supply; VSS ground
Parameters: NPB GB pull-up (off, fast) and NNB GB pull-down (on, slow), in units of
       10 um; NPD pre-driver strength in units of (2 um NMOS, 4 um PMOS)} 0 -190 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_BO lab=BO}
C {ipin.sym} 0 80 0 0 {name=p_OK lab=OK}
C {ipin.sym} 0 120 0 0 {name=p_AOFFD lab=AOFFD}
C {ipin.sym} 0 160 0 0 {name=p_NOFF lab=NOFF}
C {opin.sym} 0 200 0 0 {name=p_GB lab=GB}
C {opin.sym} 0 240 0 0 {name=p_POFF lab=POFF}
C {iopin.sym} 0 280 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} 0 320 0 0 {name=p_VSS lab=VSS}
T {parameters (defaults in the symbol): NPB=1 NNB=1 NPD=1} 0 380 0 0 0.3 0.3 {}
T {interlock NAND4} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 165 0 0 {name=NA1
model=sg13_hv_nmos
spiceprefix=X
w=12u
l=0.45u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 135 600 95 {lab=NB}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=NB}
N 600 195 600 235 {lab=N1}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=N1}
N 560 165 520 165 {lab=BO}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=BO}
N 600 165 700 165 {lab=VSS}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 165 0 0 {name=NA2
model=sg13_hv_nmos
spiceprefix=X
w=12u
l=0.45u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 135 920 95 {lab=N1}
C {lab_pin.sym} 920 95 0 1 {name=l5 lab=N1}
N 920 195 920 235 {lab=N2}
C {lab_pin.sym} 920 235 0 1 {name=l6 lab=N2}
N 880 165 840 165 {lab=OK}
C {lab_pin.sym} 840 165 0 0 {name=l7 lab=OK}
N 920 165 1020 165 {lab=VSS}
C {lab_pin.sym} 1020 165 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 165 0 0 {name=NA3
model=sg13_hv_nmos
spiceprefix=X
w=12u
l=0.45u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 135 1240 95 {lab=N2}
C {lab_pin.sym} 1240 95 0 1 {name=l9 lab=N2}
N 1240 195 1240 235 {lab=N3}
C {lab_pin.sym} 1240 235 0 1 {name=l10 lab=N3}
N 1200 165 1160 165 {lab=AOFFD}
C {lab_pin.sym} 1160 165 0 0 {name=l11 lab=AOFFD}
N 1240 165 1340 165 {lab=VSS}
C {lab_pin.sym} 1340 165 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 165 0 0 {name=NA4
model=sg13_hv_nmos
spiceprefix=X
w=12u
l=0.45u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 135 1560 95 {lab=N3}
C {lab_pin.sym} 1560 95 0 1 {name=l13 lab=N3}
N 1560 195 1560 235 {lab=VSS}
C {lab_pin.sym} 1560 235 0 1 {name=l14 lab=VSS}
N 1520 165 1480 165 {lab=NOFF}
C {lab_pin.sym} 1480 165 0 0 {name=l15 lab=NOFF}
N 1560 165 1660 165 {lab=VSS}
C {lab_pin.sym} 1660 165 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 165 0 0 {name=NA5
model=sg13_hv_pmos
spiceprefix=X
w=6u
l=0.45u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 135 1880 95 {lab=VDDA}
C {lab_pin.sym} 1880 95 0 1 {name=l17 lab=VDDA}
N 1880 195 1880 235 {lab=NB}
C {lab_pin.sym} 1880 235 0 1 {name=l18 lab=NB}
N 1840 165 1800 165 {lab=BO}
C {lab_pin.sym} 1800 165 0 0 {name=l19 lab=BO}
N 1880 165 1980 165 {lab=VDDA}
C {lab_pin.sym} 1980 165 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 165 0 0 {name=NA6
model=sg13_hv_pmos
spiceprefix=X
w=6u
l=0.45u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 135 2200 95 {lab=VDDA}
C {lab_pin.sym} 2200 95 0 1 {name=l21 lab=VDDA}
N 2200 195 2200 235 {lab=NB}
C {lab_pin.sym} 2200 235 0 1 {name=l22 lab=NB}
N 2160 165 2120 165 {lab=OK}
C {lab_pin.sym} 2120 165 0 0 {name=l23 lab=OK}
N 2200 165 2300 165 {lab=VDDA}
C {lab_pin.sym} 2300 165 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 405 0 0 {name=NA7
model=sg13_hv_pmos
spiceprefix=X
w=6u
l=0.45u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 375 600 335 {lab=VDDA}
C {lab_pin.sym} 600 335 0 1 {name=l25 lab=VDDA}
N 600 435 600 475 {lab=NB}
C {lab_pin.sym} 600 475 0 1 {name=l26 lab=NB}
N 560 405 520 405 {lab=AOFFD}
C {lab_pin.sym} 520 405 0 0 {name=l27 lab=AOFFD}
N 600 405 700 405 {lab=VDDA}
C {lab_pin.sym} 700 405 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 405 0 0 {name=NA8
model=sg13_hv_pmos
spiceprefix=X
w=6u
l=0.45u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 375 920 335 {lab=VDDA}
C {lab_pin.sym} 920 335 0 1 {name=l29 lab=VDDA}
N 920 435 920 475 {lab=NB}
C {lab_pin.sym} 920 475 0 1 {name=l30 lab=NB}
N 880 405 840 405 {lab=NOFF}
C {lab_pin.sym} 840 405 0 0 {name=l31 lab=NOFF}
N 920 405 1020 405 {lab=VDDA}
C {lab_pin.sym} 1020 405 0 1 {name=l32 lab=VDDA}
T {pre-driver} 500 595 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 720 0 0 {name=P5N
model=sg13_hv_nmos
spiceprefix=X
w=2u
l=0.45u
ng=1
m=\{NPD\}
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 690 600 650 {lab=N5}
C {lab_pin.sym} 600 650 0 1 {name=l33 lab=N5}
N 600 750 600 790 {lab=VSS}
C {lab_pin.sym} 600 790 0 1 {name=l34 lab=VSS}
N 560 720 520 720 {lab=NB}
C {lab_pin.sym} 520 720 0 0 {name=l35 lab=NB}
N 600 720 700 720 {lab=VSS}
C {lab_pin.sym} 700 720 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 720 0 0 {name=P5P
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=0.45u
ng=1
m=\{NPD\}
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 690 920 650 {lab=VDDA}
C {lab_pin.sym} 920 650 0 1 {name=l37 lab=VDDA}
N 920 750 920 790 {lab=N5}
C {lab_pin.sym} 920 790 0 1 {name=l38 lab=N5}
N 880 720 840 720 {lab=NB}
C {lab_pin.sym} 840 720 0 0 {name=l39 lab=NB}
N 920 720 1020 720 {lab=VDDA}
C {lab_pin.sym} 1020 720 0 1 {name=l40 lab=VDDA}
T {final stage: strong pull-up (off), weak pull-down (on)} 500 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1035 0 0 {name=OBN
model=sg13_hv_nmos
spiceprefix=X
w=10u
l=0.45u
ng=2
m=\{NNB\}
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1005 600 965 {lab=GB}
C {lab_pin.sym} 600 965 0 1 {name=l41 lab=GB}
N 600 1065 600 1105 {lab=VSS}
C {lab_pin.sym} 600 1105 0 1 {name=l42 lab=VSS}
N 560 1035 520 1035 {lab=N5}
C {lab_pin.sym} 520 1035 0 0 {name=l43 lab=N5}
N 600 1035 700 1035 {lab=VSS}
C {lab_pin.sym} 700 1035 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1035 0 0 {name=OBP
model=sg13_hv_pmos
spiceprefix=X
w=10u
l=0.45u
ng=2
m=\{NPB\}
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1005 920 965 {lab=VDDA}
C {lab_pin.sym} 920 965 0 1 {name=l45 lab=VDDA}
N 920 1065 920 1105 {lab=GB}
C {lab_pin.sym} 920 1105 0 1 {name=l46 lab=GB}
N 880 1035 840 1035 {lab=N5}
C {lab_pin.sym} 840 1035 0 0 {name=l47 lab=N5}
N 920 1035 1020 1035 {lab=VDDA}
C {lab_pin.sym} 1020 1035 0 1 {name=l48 lab=VDDA}
T {open sense: a strong PMOS against a weak NMOS puts the first inverter's threshold near
V_DDA - 0.8 V; the second (2 um channels) gives POFF high = open about 1.5 ns later, the
break-before-make between this PMOS and the park NMOS on its node} 500 1225 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1380 0 0 {name=S1N
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=0.45u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 1350 600 1310 {lab=S1}
C {lab_pin.sym} 600 1310 0 1 {name=l49 lab=S1}
N 600 1410 600 1450 {lab=VSS}
C {lab_pin.sym} 600 1450 0 1 {name=l50 lab=VSS}
N 560 1380 520 1380 {lab=GB}
C {lab_pin.sym} 520 1380 0 0 {name=l51 lab=GB}
N 600 1380 700 1380 {lab=VSS}
C {lab_pin.sym} 700 1380 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1380 0 0 {name=S1P
model=sg13_hv_pmos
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
N 920 1350 920 1310 {lab=VDDA}
C {lab_pin.sym} 920 1310 0 1 {name=l53 lab=VDDA}
N 920 1410 920 1450 {lab=S1}
C {lab_pin.sym} 920 1450 0 1 {name=l54 lab=S1}
N 880 1380 840 1380 {lab=GB}
C {lab_pin.sym} 840 1380 0 0 {name=l55 lab=GB}
N 920 1380 1020 1380 {lab=VDDA}
C {lab_pin.sym} 1020 1380 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1380 0 0 {name=S2N
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 1350 1240 1310 {lab=POFF}
C {lab_pin.sym} 1240 1310 0 1 {name=l57 lab=POFF}
N 1240 1410 1240 1450 {lab=VSS}
C {lab_pin.sym} 1240 1450 0 1 {name=l58 lab=VSS}
N 1200 1380 1160 1380 {lab=S1}
C {lab_pin.sym} 1160 1380 0 0 {name=l59 lab=S1}
N 1240 1380 1340 1380 {lab=VSS}
C {lab_pin.sym} 1340 1380 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1380 0 0 {name=S2P
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 1350 1560 1310 {lab=VDDA}
C {lab_pin.sym} 1560 1310 0 1 {name=l61 lab=VDDA}
N 1560 1410 1560 1450 {lab=POFF}
C {lab_pin.sym} 1560 1450 0 1 {name=l62 lab=POFF}
N 1520 1380 1480 1380 {lab=S1}
C {lab_pin.sym} 1480 1380 0 0 {name=l63 lab=S1}
N 1560 1380 1660 1380 {lab=VDDA}
C {lab_pin.sym} 1660 1380 0 1 {name=l64 lab=VDDA}
