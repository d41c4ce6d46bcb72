* htgen: half-time generator, the technique of the IP (architecture, section 4.1).
* A cascode PMOS mirror gives three matched branches of I_U = IB / 7.7 = 1.3 nA. Branch R
* charges the ramp C3 = C0 = 5 pF from each SYN; branches A and B charge the hold capacitors
* C1 = C2 = 2 C0 = 10 pF over one whole half period in staggered refreshes. The ramp meets the
* held V_A = I_U (T/2) / C1 = 0.50 V at T/4, and the comparator raises HALF there. Only ratios
* count: duty error = (mirror ratio error + cap ratio error) / 2 + offset / (2 V_A) + delay / (T/2).
*
* Ports: SYN  VDD logic, ~250 ns pulse at the start of each half period: resets the ramp
*        CH1  VDD logic, high for the half period in which C1 is refreshed (cleared while SYN)
*        CH2  VDD logic, the same for C2
*        REF2 VDD logic, low = comparator reference is C1, high = C2
*        CLR  VDD logic, high in reset: clears C1, C2, C3 and holds HALF low
*        HALF VDD logic output: rises when the ramp meets the reference, falls at SYN
*        VDD  control supply 1.2 V +-10 %;  VSS ground
*        IB   bias input: the bias block sinks 10 nA from this pin (sits at VDD - 2 V_SG)
*
* Leakage is the design's main enemy: the held 0.5 V may droop <= 2 mV over 8 half periods
* at 70 C, i.e. <= 0.65 pA on 10 pF. Thin-oxide gates leak 1 to 10 pA (lv, 8 um^2 at 0.5 V) and
* lv channels leak 0.1 to 1 nA/um at 70 C, so everything touching a held node is sg13_hv (thick
* oxide, 3 pA/um off at 70 C) and every clear switch is a T-switch whose middle is pulled to
* VDD when open (the device facing the held node then sits at V_GS = -0.5 V: fA).
* The small logic is sg13_hv too, for its leakage (lv: ~1 nA/um off at 70 C).
.subckt htgen SYN CH1 CH2 REF2 CLR HALF VDD VSS IB

* ---- cascode PMOS mirror (lv, all L = 10 um; units W/L = 1, 100 um^2, weak inversion) ----
* Reference: stacked diodes carrying IB = 10 nA. W/L 7.7x the unit sets I_U = 1.3 nA. The
* cascode diode has the unit's current density, so every mirror device sits at V_SD = V_SG of
* the reference (0.10 V ff_hot .. 0.30 V ss_cold, >= 3.4 U_T), the same as the reference itself.
* Output compliance VDD - V_SG - 4 U_T = 0.69 V at 1.08 V, -20 C, ss (V_A + switch <= 0.56 V).
XMR0 VG VG VDD VDD sg13_lv_pmos w=77u l=10u ng=8 as=14.44p ad=11.55p ps=99.25u pd=79.4u
* cascode reference diode: gate = drain = IB (the cascode bias VC), source on VG
XMR1 IB IB VG VDD sg13_lv_pmos w=77u l=10u ng=8 as=14.44p ad=11.55p ps=99.25u pd=79.4u
* three matched branches, separate instances (each its own mismatch draw), 100 um^2 each:
* sigma(V_T) 0.22 mV -> 0.6 % of I_U in weak inversion
XMMR NR VG VDD VDD sg13_lv_pmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u
XMCR OR IB NR VDD sg13_lv_pmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u
XMMA NA VG VDD VDD sg13_lv_pmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u
XMCA OA IB NA VDD sg13_lv_pmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u
XMMB NB VG VDD VDD sg13_lv_pmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u
XMCB OB IB NB VDD sg13_lv_pmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u

* ---- steering: each branch output feeds its capacitor through an identical hv PMOS ----
* W/L 20 passes 1.3 nA at V_SG ~0.5 V (ss_cold). The well sits on the capacitor side: it never
* forward-biases against the held node (a well on the branch output did: the dump node sits at
* 0.19 V at ff_hot, 0.3 V under a held 0.5 V, and leaked ~5 pA), and while charging the
* source-well diode only carries branch current into the same capacitor. Off: gate at VDD.
* The ramp's always-on copy and always-off dump copy give branch R the same I-V path as A and
* B, so output conductance of the mirror cancels in the ratio (all three traverse 0 .. V_A
* through the same path).
XSR RAMP VSS OR RAMP sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
XDR VSS VDD OR OR sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
* branch A: into C1 while CH1 high, into VSS (dump, node at ~V_SG) otherwise
XSA H1 CH1B OA H1 sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
XDA VSS CH1 OA OA sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
* branch B: into C2 while CH2 high
XSB H2 CH2B OB H2 sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
XDB VSS CH2 OB OB sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u

* ---- capacitors: cap_cmim unit 28.8 x 28.8 um = 1.249 pF (1.5 fF/um^2 + 40 aF/um edge) ----
* C3 = C0 = 4 units, C1 = C2 = 8 units; separate instances (common centroid with dummies in
* layout); 1 %/sqrt(829) = 0.035 % sigma a unit. Bottom plate (MINUS) on VSS.
XC3A RAMP VSS cap_cmim w=28.8u l=28.8u
XC3B RAMP VSS cap_cmim w=28.8u l=28.8u
XC3C RAMP VSS cap_cmim w=28.8u l=28.8u
XC3D RAMP VSS cap_cmim w=28.8u l=28.8u
XC1A H1 VSS cap_cmim w=28.8u l=28.8u
XC1B H1 VSS cap_cmim w=28.8u l=28.8u
XC1C H1 VSS cap_cmim w=28.8u l=28.8u
XC1D H1 VSS cap_cmim w=28.8u l=28.8u
XC1E H1 VSS cap_cmim w=28.8u l=28.8u
XC1F H1 VSS cap_cmim w=28.8u l=28.8u
XC1G H1 VSS cap_cmim w=28.8u l=28.8u
XC1H H1 VSS cap_cmim w=28.8u l=28.8u
XC2A H2 VSS cap_cmim w=28.8u l=28.8u
XC2B H2 VSS cap_cmim w=28.8u l=28.8u
XC2C H2 VSS cap_cmim w=28.8u l=28.8u
XC2D H2 VSS cap_cmim w=28.8u l=28.8u
XC2E H2 VSS cap_cmim w=28.8u l=28.8u
XC2F H2 VSS cap_cmim w=28.8u l=28.8u
XC2G H2 VSS cap_cmim w=28.8u l=28.8u
XC2H H2 VSS cap_cmim w=28.8u l=28.8u
* wire load estimates: routing of each capacitor node through the array, ~200 um of Metal3
CW3 RAMP VSS 20f
CW1 H1 VSS 20f
CW2 H2 VSS 20f
CWR VREF VSS 10f

* ---- clear T-switches (C3 by K3 = SYN | CLR, C1 by K1 = SYN & CH1 | CLR, C2 by K2) ----
* Two hv NMOS W/L 8/0.45 in series: 0.8 .. 1.1 kohm each at V_GS 1.08 V, so 10 pF clears with
* tau <= 23 ns (0.5 V to < 0.1 mV in the 250 ns SYN). Open: the middle is pulled to VDD, so the
* outer device sees V_GS = -V(cap) and leaks fA instead of pA.
XT3A RAMP K3 M3 VSS sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XT3B M3 K3 VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XT3P M3 K3 VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XT1A H1 K1 M1 VSS sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XT1B M1 K1 VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XT1P M1 K1 VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XT2A H2 K2 M2 VSS sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XT2B M2 K2 VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XT2P M2 K2 VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* ---- reference select: hv transmission gates (C1 while REF2 low, C2 while REF2 high) ----
* The pair's tail node swings ~0.7 V at each SYN and kicks ~30 fC into VREF through the input
* device's gate; the switch must hand that to the 10 pF at once, or VREF lags the held V_A at
* the crossing (a PMOS alone, V_SG = V_A, lagged 2.5 mV). The NMOS carries it: V_GS = VDD - V_A
* = 0.64 V at ss_cold, ~0.6 Mohm. PMOS well on VDD: a well on VREF forward-biased against the
* other capacitor (cleared to 0 V while VREF holds 0.5 V). W/L 1u/0.45u: open, the NMOS facing
* the cleared capacitor sits at V_GS = 0 for a moment and leaks 3 pA at 70 C, so keep it narrow.
XSEL1 VREF REF2 H1 VDD sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XSEL1N VREF REF2B H1 VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSEL2 VREF REF2B H2 VDD sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XSEL2N VREF REF2 H2 VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ---- comparator: hv PMOS pair (no gate leakage on the held node), hv NMOS mirror load ----
* tail: lv PMOS W/L 8 from VG, ~10 nA (the crossing delay falls as 1/sqrt(I)); V_SD >= 0.1 V
* left at ss_cold (T = V_A + 0.52 V)
XCT T VG VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
* input pair W/L 20, 40 um^2 a side: sigma(V_T) 0.7 mV; bulk on the tail so the ramp side
* bootstraps its own gate capacitance (source follows the ramp while it is below V_A)
XC1 D1 RAMP T T sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XC2 O1 VREF T T sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
* load mirror W/L 4/2, 8 um^2: sigma(V_T) 2.5 mV x gm_n/gm_p ~ 1; hv for its V_T (0.2 V even
* at ff_hot, where long lv NMOS conduct nA at V_GS = 0)
XC3 D1 D1 VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XC4 O1 D1 VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* second stage: hv NMOS W/L 1 (half the load's density: trips at 2.5 nA near balance) against
* 1.2 nA from an lv PMOS W/L 1 on VG; small gate keeps O1 light (delay ~ sqrt(C dV / gm slope))
XC5 O2 O1 VSS VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XC6 O2 VG VDD VDD sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* reset at SYN or CLR: O1 to VSS and O2 to VDD at once, so HALF falls within ns of SYN
XCR1 O1 K3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCR2 O2 K3B VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* inverter chain, hv for leakage. O2 falls in a few us once O1 passes the trip, so the first
* inverter's crossbar current lasts ~1 us a half period (~0.1 nA on average). (A current-starved
* first inverter with a snap-back feedback PMOS saved nothing and stalled ngspice at HALF's edge
* in some mismatch samples.)
XI1P N3 O2 VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XI1N N3 O2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XI2P N4 N3 VDD VDD sg13_hv_pmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=3u pd=3u
XI2N N4 N3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
* the last inverter drives one sg13g2_buf_1 input and its wire
XI3P HALF N4 VDD VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XI3N HALF N4 VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u

* ---- control logic, hv devices (NMOS 0.6/0.45, PMOS 1.2/0.4: ~1 ns edges, pA off) ----
* CH1B, CH2B, REF2B: complements for the steering and select switches
XL1P CH1B CH1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=3u pd=3u
XL1N CH1B CH1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XL2P CH2B CH2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=3u pd=3u
XL2N CH2B CH2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XL3P REF2B REF2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=3u pd=3u
XL3N REF2B REF2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
* K1B = !(SYN & CH1 | CLR) (AOI21), K1 = !K1B; PMOS 2.4 um for the two in series
XA1P1 A1M CLR VDD VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XA1P2 K1B SYN A1M VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XA1P3 K1B CH1 A1M VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XA1N1 K1B SYN A1N VSS sg13_hv_nmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u
XA1N2 A1N CH1 VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u
XA1N3 K1B CLR VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XK1P K1 K1B VDD VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XK1N K1 K1B VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u
* K2B = !(SYN & CH2 | CLR), K2 = !K2B
XA2P1 A2M CLR VDD VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XA2P2 K2B SYN A2M VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XA2P3 K2B CH2 A2M VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XA2N1 K2B SYN A2N VSS sg13_hv_nmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u
XA2N2 A2N CH2 VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u
XA2N3 K2B CLR VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XK2P K2 K2B VDD VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XK2N K2 K2B VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u
* K3B = !(SYN | CLR) (NOR2), K3 = !K3B
XN3P1 N3M SYN VDD VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XN3P2 K3B CLR N3M VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XN3N1 K3B SYN VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XN3N2 K3B CLR VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XK3P K3 K3B VDD VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XK3N K3 K3B VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u
.ends htgen
