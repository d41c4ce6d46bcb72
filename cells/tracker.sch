v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tracker: voltage tracker on a hold capacitor
Symmetrical OTA with an HV PMOS input pair. Its output current charges C_T through a PMOS
diode (upward only), or straight through the reset switch (both ways). One loop: gm ~55 nS
at 4 nA into 2.1 pF, unity gain near 4 kHz; the mirror poles sit two decades higher.
ZD is a third output branch with the same two currents and no capacitor. It rests at VSUP
while the OTA charges C_T and falls once that current reverses, so the amplifier that
tracked also decides and its offset cancels.
Modes (VDD logic):  TRK=1 HLD=0  reset, follows IN both ways (Z tied to CT)
                    TRK=0 HLD=0  tracks IN upward, ZD falls when IN turns down
                    HLD=1        holds CT, ZD high while IN > CT
ACT is taken from RSB_H, so it rises only once both reset devices are open.
KICK drives the bottom plate of C_K. Tied to ACT, it lifts CT by VDD x C_K / 2.1 pF
(17 to 21 mV) after the reset switch opens, so ZD stays low until IN has risen that far.
Tie KICK to VSS where the held value must stay exact.
IBST is the gate of the tail boost, on only in reset: tied to IB it adds ~60 nA to the
tail (~200 nA more in all) so that CT follows a 0.26 V drop of V_H within 16 us. Tie IBST
to VSUP for no boost.
IB: the bias block sinks 10 nA through the diode MPR; the node is the PMOS gate bias of
the neighbouring leaves.} 0 -445 0 0 0.35 0.35 {}
C {ipin.sym} 0 40 0 0 {name=p_IN lab=IN}
C {ipin.sym} 0 80 0 0 {name=p_FB lab=FB}
C {iopin.sym} 0 120 0 0 {name=p_CT lab=CT}
C {opin.sym} 0 160 0 0 {name=p_ZD lab=ZD}
C {ipin.sym} 0 200 0 0 {name=p_TRK lab=TRK}
C {ipin.sym} 0 240 0 0 {name=p_HLD lab=HLD}
C {opin.sym} 0 280 0 0 {name=p_ACT lab=ACT}
C {ipin.sym} 0 480 0 0 {name=p_KICK lab=KICK}
C {ipin.sym} 0 520 0 0 {name=p_IBST lab=IBST}
C {iopin.sym} 0 320 0 0 {name=p_VSUP lab=VSUP}
C {iopin.sym} 0 360 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 400 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} 0 440 0 0 {name=p_IB lab=IB}
T {--- bias: diode-connected PMOS carries the 10 nA sunk at IB; L = 4 um for mirror matching} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 165 0 0 {name=MPR
model=sg13_hv_pmos
spiceprefix=X
w=2u
l=4u
ng=1
m=1
as=0.6p
ad=0.6p
ps=4.6u
pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 135 600 95 {lab=VSUP}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=VSUP}
N 600 195 600 235 {lab=IB}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=IB}
N 560 165 520 165 {lab=IB}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=IB}
N 600 165 700 165 {lab=VSUP}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=VSUP}
T {--- OTA tail: 0.6/4 um against the 2/4 um diode, ~4 nA (narrow devices copy ~15 % high)} 500 355 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 480 0 0 {name=MPT
model=sg13_hv_pmos
spiceprefix=X
w=0.6u
l=4u
ng=1
m=1
as=0.18p
ad=0.18p
ps=1.8u
pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 450 600 410 {lab=VSUP}
C {lab_pin.sym} 600 410 0 1 {name=l5 lab=VSUP}
N 600 510 600 550 {lab=TL}
C {lab_pin.sym} 600 550 0 1 {name=l6 lab=TL}
N 560 480 520 480 {lab=IB}
C {lab_pin.sym} 520 480 0 0 {name=l7 lab=IB}
N 600 480 700 480 {lab=VSUP}
C {lab_pin.sym} 700 480 0 1 {name=l8 lab=VSUP}
T {input pair, wells tied to the tail node: 20/1 um puts V_SG at 0.39 V (tt), 0.53 V
(ss_cold) at 2 nA, so IN = 0.3 V still fits under VDD = 1.08 V} 500 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 810 0 0 {name=M1
model=sg13_hv_pmos
spiceprefix=X
w=20u
l=1u
ng=1
m=1
as=6p
ad=6p
ps=40.6u
pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 780 600 740 {lab=TL}
C {lab_pin.sym} 600 740 0 1 {name=l9 lab=TL}
N 600 840 600 880 {lab=D1}
C {lab_pin.sym} 600 880 0 1 {name=l10 lab=D1}
N 560 810 520 810 {lab=IN}
C {lab_pin.sym} 520 810 0 0 {name=l11 lab=IN}
N 600 810 700 810 {lab=TL}
C {lab_pin.sym} 700 810 0 1 {name=l12 lab=TL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 810 0 0 {name=M2
model=sg13_hv_pmos
spiceprefix=X
w=20u
l=1u
ng=1
m=1
as=6p
ad=6p
ps=40.6u
pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 780 920 740 {lab=TL}
C {lab_pin.sym} 920 740 0 1 {name=l13 lab=TL}
N 920 840 920 880 {lab=D2}
C {lab_pin.sym} 920 880 0 1 {name=l14 lab=D2}
N 880 810 840 810 {lab=FB}
C {lab_pin.sym} 840 810 0 0 {name=l15 lab=FB}
N 920 810 1020 810 {lab=TL}
C {lab_pin.sym} 1020 810 0 1 {name=l16 lab=TL}
T {NMOS loads, 1/4 um: V_GS ~0.45 V keeps the pair saturated at IN = 0.3 V} 500 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1125 0 0 {name=MN1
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
N 600 1095 600 1055 {lab=D1}
C {lab_pin.sym} 600 1055 0 1 {name=l17 lab=D1}
N 600 1155 600 1195 {lab=VSS}
C {lab_pin.sym} 600 1195 0 1 {name=l18 lab=VSS}
N 560 1125 520 1125 {lab=D1}
C {lab_pin.sym} 520 1125 0 0 {name=l19 lab=D1}
N 600 1125 700 1125 {lab=VSS}
C {lab_pin.sym} 700 1125 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1125 0 0 {name=MN2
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
N 920 1095 920 1055 {lab=D2}
C {lab_pin.sym} 920 1055 0 1 {name=l21 lab=D2}
N 920 1155 920 1195 {lab=VSS}
C {lab_pin.sym} 920 1195 0 1 {name=l22 lab=VSS}
N 880 1125 840 1125 {lab=D2}
C {lab_pin.sym} 840 1125 0 0 {name=l23 lab=D2}
N 920 1125 1020 1125 {lab=VSS}
C {lab_pin.sym} 1020 1125 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1125 0 0 {name=MN1B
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
N 1240 1095 1240 1055 {lab=Z}
C {lab_pin.sym} 1240 1055 0 1 {name=l25 lab=Z}
N 1240 1155 1240 1195 {lab=VSS}
C {lab_pin.sym} 1240 1195 0 1 {name=l26 lab=VSS}
N 1200 1125 1160 1125 {lab=D1}
C {lab_pin.sym} 1160 1125 0 0 {name=l27 lab=D1}
N 1240 1125 1340 1125 {lab=VSS}
C {lab_pin.sym} 1340 1125 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1125 0 0 {name=MN2B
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
N 1560 1095 1560 1055 {lab=P3}
C {lab_pin.sym} 1560 1055 0 1 {name=l29 lab=P3}
N 1560 1155 1560 1195 {lab=VSS}
C {lab_pin.sym} 1560 1195 0 1 {name=l30 lab=VSS}
N 1520 1125 1480 1125 {lab=D2}
C {lab_pin.sym} 1480 1125 0 0 {name=l31 lab=D2}
N 1560 1125 1660 1125 {lab=VSS}
C {lab_pin.sym} 1660 1125 0 1 {name=l32 lab=VSS}
T {PMOS output mirror: Z reaches VSUP - 0.1 V, so the charging diode fits above CT} 500 1315 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1440 0 0 {name=MP3
model=sg13_hv_pmos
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
N 600 1410 600 1370 {lab=VSUP}
C {lab_pin.sym} 600 1370 0 1 {name=l33 lab=VSUP}
N 600 1470 600 1510 {lab=P3}
C {lab_pin.sym} 600 1510 0 1 {name=l34 lab=P3}
N 560 1440 520 1440 {lab=P3}
C {lab_pin.sym} 520 1440 0 0 {name=l35 lab=P3}
N 600 1440 700 1440 {lab=VSUP}
C {lab_pin.sym} 700 1440 0 1 {name=l36 lab=VSUP}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1440 0 0 {name=MP3B
model=sg13_hv_pmos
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
N 920 1410 920 1370 {lab=VSUP}
C {lab_pin.sym} 920 1370 0 1 {name=l37 lab=VSUP}
N 920 1470 920 1510 {lab=Z}
C {lab_pin.sym} 920 1510 0 1 {name=l38 lab=Z}
N 880 1440 840 1440 {lab=P3}
C {lab_pin.sym} 840 1440 0 0 {name=l39 lab=P3}
N 920 1440 1020 1440 {lab=VSUP}
C {lab_pin.sym} 1020 1440 0 1 {name=l40 lab=VSUP}
T {decision branch: copies of I2 (source) and I1 (sink), same sizes as the Z branch} 500 1630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1755 0 0 {name=MP3C
model=sg13_hv_pmos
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
N 600 1725 600 1685 {lab=VSUP}
C {lab_pin.sym} 600 1685 0 1 {name=l41 lab=VSUP}
N 600 1785 600 1825 {lab=ZD}
C {lab_pin.sym} 600 1825 0 1 {name=l42 lab=ZD}
N 560 1755 520 1755 {lab=P3}
C {lab_pin.sym} 520 1755 0 0 {name=l43 lab=P3}
N 600 1755 700 1755 {lab=VSUP}
C {lab_pin.sym} 700 1755 0 1 {name=l44 lab=VSUP}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1755 0 0 {name=MN1C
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
N 920 1725 920 1685 {lab=ZD}
C {lab_pin.sym} 920 1685 0 1 {name=l45 lab=ZD}
N 920 1785 920 1825 {lab=VSS}
C {lab_pin.sym} 920 1825 0 1 {name=l46 lab=VSS}
N 880 1755 840 1755 {lab=D1}
C {lab_pin.sym} 840 1755 0 0 {name=l47 lab=D1}
N 920 1755 1020 1755 {lab=VSS}
C {lab_pin.sym} 1020 1755 0 1 {name=l48 lab=VSS}
T {--- charging diode Z -> DD (upward only); well at VSUP so CT above Z never forward-biases
it; 4/1 um: V_SG ~0.45 V at 1 nA} 500 1945 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 2085 0 0 {name=MD
model=sg13_hv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1
as=1.2p
ad=1.2p
ps=8.6u
pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 2055 600 2015 {lab=DD}
C {lab_pin.sym} 600 2015 0 1 {name=l49 lab=DD}
N 600 2115 600 2155 {lab=Z}
C {lab_pin.sym} 600 2155 0 1 {name=l50 lab=Z}
N 560 2085 520 2085 {lab=DD}
C {lab_pin.sym} 520 2085 0 0 {name=l51 lab=DD}
N 600 2085 700 2085 {lab=VSUP}
C {lab_pin.sym} 700 2085 0 1 {name=l52 lab=VSUP}
T {lock switch DD -> CT, closed unless HLD (minimum TG: 0.1 fC of injected charge)} 500 2275 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 2400 0 0 {name=MLN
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
N 600 2370 600 2330 {lab=DD}
C {lab_pin.sym} 600 2330 0 1 {name=l53 lab=DD}
N 600 2430 600 2470 {lab=CT}
C {lab_pin.sym} 600 2470 0 1 {name=l54 lab=CT}
N 560 2400 520 2400 {lab=HLDB_H}
C {lab_pin.sym} 520 2400 0 0 {name=l55 lab=HLDB_H}
N 600 2400 700 2400 {lab=VSS}
C {lab_pin.sym} 700 2400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2400 0 0 {name=MLP
model=sg13_hv_pmos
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
N 920 2370 920 2330 {lab=CT}
C {lab_pin.sym} 920 2330 0 1 {name=l57 lab=CT}
N 920 2430 920 2470 {lab=DD}
C {lab_pin.sym} 920 2470 0 1 {name=l58 lab=DD}
N 880 2400 840 2400 {lab=HLD_H}
C {lab_pin.sym} 840 2400 0 0 {name=l59 lab=HLD_H}
N 920 2400 1020 2400 {lab=VSUP}
C {lab_pin.sym} 1020 2400 0 1 {name=l60 lab=VSUP}
T {reset switch Z -> CT (minimum TG)} 500 2590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 2715 0 0 {name=MRN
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
N 600 2685 600 2645 {lab=Z}
C {lab_pin.sym} 600 2645 0 1 {name=l61 lab=Z}
N 600 2745 600 2785 {lab=CT}
C {lab_pin.sym} 600 2785 0 1 {name=l62 lab=CT}
N 560 2715 520 2715 {lab=RS_H}
C {lab_pin.sym} 520 2715 0 0 {name=l63 lab=RS_H}
N 600 2715 700 2715 {lab=VSS}
C {lab_pin.sym} 700 2715 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2715 0 0 {name=MRP
model=sg13_hv_pmos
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
N 920 2685 920 2645 {lab=CT}
C {lab_pin.sym} 920 2645 0 1 {name=l65 lab=CT}
N 920 2745 920 2785 {lab=Z}
C {lab_pin.sym} 920 2785 0 1 {name=l66 lab=Z}
N 880 2715 840 2715 {lab=RSB_H}
C {lab_pin.sym} 840 2715 0 0 {name=l67 lab=RSB_H}
N 920 2715 1020 2715 {lab=VSUP}
C {lab_pin.sym} 1020 2715 0 1 {name=l68 lab=VSUP}
T {hold capacitor: 37 x 37 um MIM = 2.05 pF; top plate on CT} 500 2905 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 580 3030 0 0 {name=CT
model=cap_cmim
spiceprefix=X
w=37u
l=37u
m=1}
N 580 3000 580 2960 {lab=CT}
C {lab_pin.sym} 580 2960 0 1 {name=l69 lab=CT}
N 580 3060 580 3100 {lab=VSS}
C {lab_pin.sym} 580 3100 0 1 {name=l70 lab=VSS}
T {--- control logic (VDD, HV devices for low leakage)
TRKB = not TRK; HLDB = not HLD; RS = TRK and not HLD = NOR(TRKB, HLD); RSN = not RS} 500 3220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 3360 0 0 {name=I1P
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
N 600 3330 600 3290 {lab=VDD}
C {lab_pin.sym} 600 3290 0 1 {name=l71 lab=VDD}
N 600 3390 600 3430 {lab=TRKB}
C {lab_pin.sym} 600 3430 0 1 {name=l72 lab=TRKB}
N 560 3360 520 3360 {lab=TRK}
C {lab_pin.sym} 520 3360 0 0 {name=l73 lab=TRK}
N 600 3360 700 3360 {lab=VDD}
C {lab_pin.sym} 700 3360 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3360 0 0 {name=I1N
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
N 920 3330 920 3290 {lab=TRKB}
C {lab_pin.sym} 920 3290 0 1 {name=l75 lab=TRKB}
N 920 3390 920 3430 {lab=VSS}
C {lab_pin.sym} 920 3430 0 1 {name=l76 lab=VSS}
N 880 3360 840 3360 {lab=TRK}
C {lab_pin.sym} 840 3360 0 0 {name=l77 lab=TRK}
N 920 3360 1020 3360 {lab=VSS}
C {lab_pin.sym} 1020 3360 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 3360 0 0 {name=I2P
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
N 1240 3330 1240 3290 {lab=VDD}
C {lab_pin.sym} 1240 3290 0 1 {name=l79 lab=VDD}
N 1240 3390 1240 3430 {lab=HLDB}
C {lab_pin.sym} 1240 3430 0 1 {name=l80 lab=HLDB}
N 1200 3360 1160 3360 {lab=HLD}
C {lab_pin.sym} 1160 3360 0 0 {name=l81 lab=HLD}
N 1240 3360 1340 3360 {lab=VDD}
C {lab_pin.sym} 1340 3360 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 3360 0 0 {name=I2N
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
N 1560 3330 1560 3290 {lab=HLDB}
C {lab_pin.sym} 1560 3290 0 1 {name=l83 lab=HLDB}
N 1560 3390 1560 3430 {lab=VSS}
C {lab_pin.sym} 1560 3430 0 1 {name=l84 lab=VSS}
N 1520 3360 1480 3360 {lab=HLD}
C {lab_pin.sym} 1480 3360 0 0 {name=l85 lab=HLD}
N 1560 3360 1660 3360 {lab=VSS}
C {lab_pin.sym} 1660 3360 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 3360 0 0 {name=O1P
model=sg13_hv_pmos
spiceprefix=X
w=1.2u
l=0.45u
ng=1
m=1
as=0.36p
ad=0.36p
ps=3u
pd=3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 3330 1880 3290 {lab=VDD}
C {lab_pin.sym} 1880 3290 0 1 {name=l87 lab=VDD}
N 1880 3390 1880 3430 {lab=NO1}
C {lab_pin.sym} 1880 3430 0 1 {name=l88 lab=NO1}
N 1840 3360 1800 3360 {lab=TRKB}
C {lab_pin.sym} 1800 3360 0 0 {name=l89 lab=TRKB}
N 1880 3360 1980 3360 {lab=VDD}
C {lab_pin.sym} 1980 3360 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 3360 0 0 {name=O2P
model=sg13_hv_pmos
spiceprefix=X
w=1.2u
l=0.45u
ng=1
m=1
as=0.36p
ad=0.36p
ps=3u
pd=3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2200 3330 2200 3290 {lab=NO1}
C {lab_pin.sym} 2200 3290 0 1 {name=l91 lab=NO1}
N 2200 3390 2200 3430 {lab=RS}
C {lab_pin.sym} 2200 3430 0 1 {name=l92 lab=RS}
N 2160 3360 2120 3360 {lab=HLD}
C {lab_pin.sym} 2120 3360 0 0 {name=l93 lab=HLD}
N 2200 3360 2300 3360 {lab=VDD}
C {lab_pin.sym} 2300 3360 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 3600 0 0 {name=O1N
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
N 600 3570 600 3530 {lab=RS}
C {lab_pin.sym} 600 3530 0 1 {name=l95 lab=RS}
N 600 3630 600 3670 {lab=VSS}
C {lab_pin.sym} 600 3670 0 1 {name=l96 lab=VSS}
N 560 3600 520 3600 {lab=TRKB}
C {lab_pin.sym} 520 3600 0 0 {name=l97 lab=TRKB}
N 600 3600 700 3600 {lab=VSS}
C {lab_pin.sym} 700 3600 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3600 0 0 {name=O2N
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
N 920 3570 920 3530 {lab=RS}
C {lab_pin.sym} 920 3530 0 1 {name=l99 lab=RS}
N 920 3630 920 3670 {lab=VSS}
C {lab_pin.sym} 920 3670 0 1 {name=l100 lab=VSS}
N 880 3600 840 3600 {lab=HLD}
C {lab_pin.sym} 840 3600 0 0 {name=l101 lab=HLD}
N 920 3600 1020 3600 {lab=VSS}
C {lab_pin.sym} 1020 3600 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 3600 0 0 {name=I3P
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
N 1240 3570 1240 3530 {lab=VDD}
C {lab_pin.sym} 1240 3530 0 1 {name=l103 lab=VDD}
N 1240 3630 1240 3670 {lab=RSN}
C {lab_pin.sym} 1240 3670 0 1 {name=l104 lab=RSN}
N 1200 3600 1160 3600 {lab=RS}
C {lab_pin.sym} 1160 3600 0 0 {name=l105 lab=RS}
N 1240 3600 1340 3600 {lab=VDD}
C {lab_pin.sym} 1340 3600 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 3600 0 0 {name=I3N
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
N 1560 3570 1560 3530 {lab=RSN}
C {lab_pin.sym} 1560 3530 0 1 {name=l107 lab=RSN}
N 1560 3630 1560 3670 {lab=VSS}
C {lab_pin.sym} 1560 3670 0 1 {name=l108 lab=VSS}
N 1520 3600 1480 3600 {lab=RS}
C {lab_pin.sym} 1480 3600 0 0 {name=l109 lab=RS}
N 1560 3600 1660 3600 {lab=VSS}
C {lab_pin.sym} 1660 3600 0 1 {name=l110 lab=VSS}
T {--- level shifters VDD -> VSUP (cross-coupled, no static current): NMOS 2/0.45 um at
V_GS = VDD beats PMOS 0.3/4 um at V_SG up to 3.6 V} 500 3790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 3930 0 0 {name=LA1
model=sg13_hv_nmos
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
N 600 3900 600 3860 {lab=RSB_H}
C {lab_pin.sym} 600 3860 0 1 {name=l111 lab=RSB_H}
N 600 3960 600 4000 {lab=VSS}
C {lab_pin.sym} 600 4000 0 1 {name=l112 lab=VSS}
N 560 3930 520 3930 {lab=RS}
C {lab_pin.sym} 520 3930 0 0 {name=l113 lab=RS}
N 600 3930 700 3930 {lab=VSS}
C {lab_pin.sym} 700 3930 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3930 0 0 {name=LA2
model=sg13_hv_nmos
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
N 920 3900 920 3860 {lab=RS_H}
C {lab_pin.sym} 920 3860 0 1 {name=l115 lab=RS_H}
N 920 3960 920 4000 {lab=VSS}
C {lab_pin.sym} 920 4000 0 1 {name=l116 lab=VSS}
N 880 3930 840 3930 {lab=RSN}
C {lab_pin.sym} 840 3930 0 0 {name=l117 lab=RSN}
N 920 3930 1020 3930 {lab=VSS}
C {lab_pin.sym} 1020 3930 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 3930 0 0 {name=LA3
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
N 1240 3900 1240 3860 {lab=VSUP}
C {lab_pin.sym} 1240 3860 0 1 {name=l119 lab=VSUP}
N 1240 3960 1240 4000 {lab=RSB_H}
C {lab_pin.sym} 1240 4000 0 1 {name=l120 lab=RSB_H}
N 1200 3930 1160 3930 {lab=RS_H}
C {lab_pin.sym} 1160 3930 0 0 {name=l121 lab=RS_H}
N 1240 3930 1340 3930 {lab=VSUP}
C {lab_pin.sym} 1340 3930 0 1 {name=l122 lab=VSUP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 3930 0 0 {name=LA4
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
N 1560 3900 1560 3860 {lab=VSUP}
C {lab_pin.sym} 1560 3860 0 1 {name=l123 lab=VSUP}
N 1560 3960 1560 4000 {lab=RS_H}
C {lab_pin.sym} 1560 4000 0 1 {name=l124 lab=RS_H}
N 1520 3930 1480 3930 {lab=RSB_H}
C {lab_pin.sym} 1480 3930 0 0 {name=l125 lab=RSB_H}
N 1560 3930 1660 3930 {lab=VSUP}
C {lab_pin.sym} 1660 3930 0 1 {name=l126 lab=VSUP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 3930 0 0 {name=LB1
model=sg13_hv_nmos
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
N 1880 3900 1880 3860 {lab=HLDB_H}
C {lab_pin.sym} 1880 3860 0 1 {name=l127 lab=HLDB_H}
N 1880 3960 1880 4000 {lab=VSS}
C {lab_pin.sym} 1880 4000 0 1 {name=l128 lab=VSS}
N 1840 3930 1800 3930 {lab=HLD}
C {lab_pin.sym} 1800 3930 0 0 {name=l129 lab=HLD}
N 1880 3930 1980 3930 {lab=VSS}
C {lab_pin.sym} 1980 3930 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 3930 0 0 {name=LB2
model=sg13_hv_nmos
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
N 2200 3900 2200 3860 {lab=HLD_H}
C {lab_pin.sym} 2200 3860 0 1 {name=l131 lab=HLD_H}
N 2200 3960 2200 4000 {lab=VSS}
C {lab_pin.sym} 2200 4000 0 1 {name=l132 lab=VSS}
N 2160 3930 2120 3930 {lab=HLDB}
C {lab_pin.sym} 2120 3930 0 0 {name=l133 lab=HLDB}
N 2200 3930 2300 3930 {lab=VSS}
C {lab_pin.sym} 2300 3930 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 4170 0 0 {name=LB3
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
N 600 4140 600 4100 {lab=VSUP}
C {lab_pin.sym} 600 4100 0 1 {name=l135 lab=VSUP}
N 600 4200 600 4240 {lab=HLDB_H}
C {lab_pin.sym} 600 4240 0 1 {name=l136 lab=HLDB_H}
N 560 4170 520 4170 {lab=HLD_H}
C {lab_pin.sym} 520 4170 0 0 {name=l137 lab=HLD_H}
N 600 4170 700 4170 {lab=VSUP}
C {lab_pin.sym} 700 4170 0 1 {name=l138 lab=VSUP}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4170 0 0 {name=LB4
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
N 920 4140 920 4100 {lab=VSUP}
C {lab_pin.sym} 920 4100 0 1 {name=l139 lab=VSUP}
N 920 4200 920 4240 {lab=HLD_H}
C {lab_pin.sym} 920 4240 0 1 {name=l140 lab=HLD_H}
N 880 4170 840 4170 {lab=HLDB_H}
C {lab_pin.sym} 840 4170 0 0 {name=l141 lab=HLDB_H}
N 920 4170 1020 4170 {lab=VSUP}
C {lab_pin.sym} 1020 4170 0 1 {name=l142 lab=VSUP}
T {--- tail boost in reset: 12/4 um against the 2/4 um diode, ~60 nA. The switch opens
with the reset PMOS (RSB_H), so tracking and hold keep the 4 nA tail} 500 4390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 4515 0 0 {name=MPB
model=sg13_hv_pmos
spiceprefix=X
w=12u
l=4u
ng=1
m=1
as=3.6p
ad=3.6p
ps=24.6u
pd=24.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 4485 600 4445 {lab=VSUP}
C {lab_pin.sym} 600 4445 0 1 {name=l201 lab=VSUP}
N 600 4545 600 4585 {lab=TB}
C {lab_pin.sym} 600 4585 0 1 {name=l202 lab=TB}
N 560 4515 520 4515 {lab=IBST}
C {lab_pin.sym} 520 4515 0 0 {name=l203 lab=IBST}
N 600 4515 700 4515 {lab=VSUP}
C {lab_pin.sym} 700 4515 0 1 {name=l204 lab=VSUP}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4515 0 0 {name=MSB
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
N 920 4485 920 4445 {lab=TB}
C {lab_pin.sym} 920 4445 0 1 {name=l205 lab=TB}
N 920 4545 920 4585 {lab=TL}
C {lab_pin.sym} 920 4585 0 1 {name=l206 lab=TL}
N 880 4515 840 4515 {lab=RSB_H}
C {lab_pin.sym} 840 4515 0 0 {name=l207 lab=RSB_H}
N 920 4515 1020 4515 {lab=VSUP}
C {lab_pin.sym} 1020 4515 0 1 {name=l208 lab=VSUP}
T {arming capacitor: 5 x 5 um MIM (38 fF) from KICK to CT; a VDD step on KICK lifts CT
by 1.8 % of VDD (ratio of two MIMs, so no resistor or threshold enters)} 500 4705 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 580 4830 0 0 {name=CK
model=cap_cmim
spiceprefix=X
w=5u
l=5u
m=1}
N 580 4800 580 4760 {lab=CT}
C {lab_pin.sym} 580 4760 0 1 {name=l209 lab=CT}
N 580 4860 580 4900 {lab=KICK}
C {lab_pin.sym} 580 4900 0 1 {name=l210 lab=KICK}
T {wire load estimate: ZD to the comparator input, ~20 um of Metal2} 1100 4705 0 0 0.3 0.3 {}
C {capa.sym} 1180 4830 0 0 {name=CWZD
value=3f
m=1}
N 1180 4800 1180 4760 {lab=ZD}
C {lab_pin.sym} 1180 4760 0 1 {name=l211 lab=ZD}
N 1180 4860 1180 4900 {lab=VSS}
C {lab_pin.sym} 1180 4900 0 1 {name=l212 lab=VSS}
T {--- ACT from RSB_H (VDD inverters with HV devices; RSB_H at VSUP keeps the PMOS off):
ACT rises after both reset devices are open and falls as soon as RSB_H does} 500 5020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 5160 0 0 {name=I4P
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
N 600 5130 600 5090 {lab=VDD}
C {lab_pin.sym} 600 5090 0 1 {name=l213 lab=VDD}
N 600 5190 600 5230 {lab=ACTB}
C {lab_pin.sym} 600 5230 0 1 {name=l214 lab=ACTB}
N 560 5160 520 5160 {lab=RSB_H}
C {lab_pin.sym} 520 5160 0 0 {name=l215 lab=RSB_H}
N 600 5160 700 5160 {lab=VDD}
C {lab_pin.sym} 700 5160 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 5160 0 0 {name=I4N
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
N 920 5130 920 5090 {lab=ACTB}
C {lab_pin.sym} 920 5090 0 1 {name=l217 lab=ACTB}
N 920 5190 920 5230 {lab=VSS}
C {lab_pin.sym} 920 5230 0 1 {name=l218 lab=VSS}
N 880 5160 840 5160 {lab=RSB_H}
C {lab_pin.sym} 840 5160 0 0 {name=l219 lab=RSB_H}
N 920 5160 1020 5160 {lab=VSS}
C {lab_pin.sym} 1020 5160 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 5160 0 0 {name=I5P
model=sg13_hv_pmos
spiceprefix=X
w=1.2u
l=0.45u
ng=1
m=1
as=0.36p
ad=0.36p
ps=3u
pd=3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1240 5130 1240 5090 {lab=VDD}
C {lab_pin.sym} 1240 5090 0 1 {name=l221 lab=VDD}
N 1240 5190 1240 5230 {lab=ACT}
C {lab_pin.sym} 1240 5230 0 1 {name=l222 lab=ACT}
N 1200 5160 1160 5160 {lab=ACTB}
C {lab_pin.sym} 1160 5160 0 0 {name=l223 lab=ACTB}
N 1240 5160 1340 5160 {lab=VDD}
C {lab_pin.sym} 1340 5160 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 5160 0 0 {name=I5N
model=sg13_hv_nmos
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
N 1560 5130 1560 5090 {lab=ACT}
C {lab_pin.sym} 1560 5090 0 1 {name=l225 lab=ACT}
N 1560 5190 1560 5230 {lab=VSS}
C {lab_pin.sym} 1560 5230 0 1 {name=l226 lab=VSS}
N 1520 5160 1480 5160 {lab=ACTB}
C {lab_pin.sym} 1480 5160 0 0 {name=l227 lab=ACTB}
N 1560 5160 1660 5160 {lab=VSS}
C {lab_pin.sym} 1660 5160 0 1 {name=l228 lab=VSS}
