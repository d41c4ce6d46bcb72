v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vddok: VDD-good detector in the V_DDA domain.
OK is high once VDD is above about 0.63 V at rest (0.47 to 0.80 V over the corners and V_DDA
1.5 to 3.6 V, under VDD's least 1.08 V with margin); on a 10 us ramp of VDD it rises at 0.76 to
0.92 V, behind its 17 um MIM (bench powerup). Below that every driver is held safe (A and
the output PMOS open, SP, SN and the LX park closed), because a level shifter with no VDD
input powers up at random. The sense NMOS has VDD on its gate and works against a long
PMOS load; the load only conducts while VDD is good (the sense node then sits near 0), so
the detector draws its load current from V_DDA while VDD is up and nothing while it is down.} 0 -160 0 0 0.35 0.35 {}
C {opin.sym} 0 40 0 0 {name=p_OK lab=OK}
C {opin.sym} 0 80 0 0 {name=p_OKB lab=OKB}
C {iopin.sym} 0 120 0 0 {name=p_VDDA lab=VDDA}
C {ipin.sym} 0 160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p_VSS lab=VSS}
T {sense: D falls once the NMOS (1 um / 4 um) sinks more than the load; that sets the
threshold near 0.63 V at tt and V_DDA 2.5 V (subthreshold below it)} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 180 0 0 {name=SN
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=4u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 150 600 110 {lab=D}
C {lab_pin.sym} 600 110 0 1 {name=l1 lab=D}
N 600 210 600 250 {lab=VSS}
C {lab_pin.sym} 600 250 0 1 {name=l2 lab=VSS}
N 560 180 520 180 {lab=VDD}
C {lab_pin.sym} 520 180 0 0 {name=l3 lab=VDD}
N 600 180 700 180 {lab=VSS}
C {lab_pin.sym} 700 180 0 1 {name=l4 lab=VSS}
T {load: one 0.3 um / 500 um HV PMOS with its gate at ground, ~25 nA at V_DDA 2.5 V (drawn
as a meander); one device, not a series stack, as a stack's inner nodes carry almost no
charge and throw the simulator's Newton iterates far off. A second, 0.3 um / 250 um
with its gate at OK, adds pull-up while VDD is bad: a hysteresis of some tens of mV} 500 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 540 0 0 {name=L1
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=500u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 510 600 470 {lab=VDDA}
C {lab_pin.sym} 600 470 0 1 {name=l5 lab=VDDA}
N 600 570 600 610 {lab=D}
C {lab_pin.sym} 600 610 0 1 {name=l6 lab=D}
N 560 540 520 540 {lab=VSS}
C {lab_pin.sym} 520 540 0 0 {name=l7 lab=VSS}
N 600 540 700 540 {lab=VDDA}
C {lab_pin.sym} 700 540 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 540 0 0 {name=H1
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=250u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 510 920 470 {lab=VDDA}
C {lab_pin.sym} 920 470 0 1 {name=l9 lab=VDDA}
N 920 570 920 610 {lab=D}
C {lab_pin.sym} 920 610 0 1 {name=l10 lab=D}
N 880 540 840 540 {lab=OK}
C {lab_pin.sym} 840 540 0 0 {name=l11 lab=OK}
N 920 540 1020 540 {lab=VDDA}
C {lab_pin.sym} 1020 540 0 1 {name=l12 lab=VDDA}
T {OK: a weak long pull-up (0.3 um / 10 um) into 0.3 pF and a strong pull-down, so OK
falls within ns once D rises (VDD bad) and rises only ~1 us after D has settled low;
that also covers a start with D still low (the sense node relaxes within ~0.3 us)} 500 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 885 0 0 {name=I1N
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
N 600 855 600 815 {lab=OK}
C {lab_pin.sym} 600 815 0 1 {name=l13 lab=OK}
N 600 915 600 955 {lab=VSS}
C {lab_pin.sym} 600 955 0 1 {name=l14 lab=VSS}
N 560 885 520 885 {lab=D}
C {lab_pin.sym} 520 885 0 0 {name=l15 lab=D}
N 600 885 700 885 {lab=VSS}
C {lab_pin.sym} 700 885 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 885 0 0 {name=I1P
model=sg13_hv_pmos
spiceprefix=X
w=0.3u
l=10u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 855 920 815 {lab=VDDA}
C {lab_pin.sym} 920 815 0 1 {name=l17 lab=VDDA}
N 920 915 920 955 {lab=OK}
C {lab_pin.sym} 920 955 0 1 {name=l18 lab=OK}
N 880 885 840 885 {lab=D}
C {lab_pin.sym} 840 885 0 0 {name=l19 lab=D}
N 920 885 1020 885 {lab=VDDA}
C {lab_pin.sym} 1020 885 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1220 885 0 0 {name=C1
model=cap_cmim
spiceprefix=X
w=17u
l=17u
m=1}
N 1220 855 1220 815 {lab=OK}
C {lab_pin.sym} 1220 815 0 1 {name=l21 lab=OK}
N 1220 915 1220 955 {lab=VSS}
C {lab_pin.sym} 1220 955 0 1 {name=l22 lab=VSS}
T {OKB for the level shifters' force inputs (five 2 um gates)} 500 1075 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1200 0 0 {name=I2N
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
N 600 1170 600 1130 {lab=OKB}
C {lab_pin.sym} 600 1130 0 1 {name=l23 lab=OKB}
N 600 1230 600 1270 {lab=VSS}
C {lab_pin.sym} 600 1270 0 1 {name=l24 lab=VSS}
N 560 1200 520 1200 {lab=OK}
C {lab_pin.sym} 520 1200 0 0 {name=l25 lab=OK}
N 600 1200 700 1200 {lab=VSS}
C {lab_pin.sym} 700 1200 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=I2P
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
N 920 1170 920 1130 {lab=VDDA}
C {lab_pin.sym} 920 1130 0 1 {name=l27 lab=VDDA}
N 920 1230 920 1270 {lab=OKB}
C {lab_pin.sym} 920 1270 0 1 {name=l28 lab=OKB}
N 880 1200 840 1200 {lab=OK}
C {lab_pin.sym} 840 1200 0 0 {name=l29 lab=OK}
N 920 1200 1020 1200 {lab=VDDA}
C {lab_pin.sym} 1020 1200 0 1 {name=l30 lab=VDDA}
