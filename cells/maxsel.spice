* maxsel: V_H = max(PT_P, PT_N) and V_DDA = max(V_H, VS).
* V_H comes from two cross-coupled PMOS. V_DDA comes from one latch that closes exactly one
* of two selector PMOS with full drive (design review DR-2: a plain cross-coupled pair leaves
* V_DDA unfed while V_H and VS are within |V_tp|). A weak cross-coupled pair beside them
* starts V_DDA up from nothing and catches differences beyond |V_tp|.
* The latch is set and reset by two common-gate comparators, each armed only in the state it
* can leave: in state VS side A watches for V_H > VS + 15 mV; in state V_H side B watches for
* VS > V_H + 15 mV. Each trips on an exponentially growing current (fast in its own
* direction) and the 2 x 15 mV between the two trip points is the hysteresis. Both selector
* gates come from the latch, so one switch is always closed (an earlier single comparator
* left both half-open for ~0.5 us while V_H and VS were close).
* HOLD (high from just before the flip/energize switches close until they open) opens the V_H
* selector switch ~30 ns after it rises and gives it back at once when it falls. While A is
* closed V_H only falls (energize, flip), faster than a nA comparator follows: V_DDA would
* follow V_H down into the transducer. The decap holds V_DDA meanwhile (independent of VS,
* which may be 1.5 V). HOLD also raises side B's currents five-fold, so that the latch has
* moved to VS by the time HOLD falls if V_H ended below VS.
* Ports: PT_P, PT_N  transducer terminals
*        VS    storage node
*        HOLD  V_DDA-domain logic, high while the flip/energize switches are closed (the A
*              driver's early level)
*        VH    output, max(PT_P, PT_N)
*        VDDA  output, max(V_H, VS); the decap sits outside (cell decap)
*        VSS   ground
*        IB    bias input: the bias block sinks 10 nA from this pin
* Current (HOLD low): 10 nA (IB) + 2.5 nA (NMOS bias) from V_DDA, ~4 nA from VS, ~4 nA
* from V_H, plus the armed comparator's output, at most ~6 nA: 26 nA measured (bench maxsel).
* While HOLD is high (~10 us a half period) side B draws ~30 nA more (~0.1 nA mean).
.subckt maxsel PT_P PT_N VS HOLD VH VDDA VSS IB
* --- V_H: cross-coupled pair, 1000 um each (6.6 ohm at V_sg 2.5 V): on the A turn-on edge
* it carries ~5 mA of gate charge from C_P towards V_DDA with < 50 mV drop
XH1 VH PT_N PT_P VH sg13_hv_pmos w=1000u l=0.45u ng=50 as=196p ad=190p ps=1060u pd=1019u
XH2 VH PT_P PT_N VH sg13_hv_pmos w=1000u l=0.45u ng=50 as=196p ad=190p ps=1060u pd=1019u
* --- selector switches with full drive, 1000 um each, as above
XSH VDDA G1 VH VDDA sg13_hv_pmos w=1000u l=0.45u ng=50 as=196p ad=190p ps=1060u pd=1019u
XSS VDDA G2 VS VDDA sg13_hv_pmos w=1000u l=0.45u ng=50 as=196p ad=190p ps=1060u pd=1019u
* --- weak cross-coupled pair: start-up and large differences only; 4 um
XWH VDDA VS VH VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XWS VDDA VH VS VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* --- bias: 10 nA sunk from IB through a PMOS diode; a 1/4 copy (1 um / 40 um) into an NMOS
* diode gives NBI at 2.5 nA; long channels keep all bias devices in weak inversion
XB0 IB IB VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XB1 NBI IB VDDA VDDA sg13_hv_pmos w=1u l=40u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XB2 NBI NBI VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* --- side A (sets the latch: V_H > VS). XCB, a diode on VS at ~4 nA, sets BG; XCA on V_H
* shares BG and drives OA against a 1.5x sink: OA rises once V_H > VS + nU_T ln 1.5
* (~15 mV).
* 2 um / 4 um each, in its own well at its own source, so body effect cancels. VS is quiet,
* so BG's 75 fF need not move. XAS arms the side (closed while VS is chosen); XFA holds OA
* low while V_H is chosen.
XCB BG BG VS VS sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB3 BG NBI VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XAS SA QD VH VH sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCA OA BG SA SA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB4 OA NBI VSS VSS sg13_hv_nmos w=2.25u l=10u ng=1 as=0.675p ad=0.675p ps=5.1u pd=5.1u
XFA OA QD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* --- side B (resets the latch: VS > V_H), the mirror image. Its diode sits on V_H, which
* moves: 1 um / 2 um devices (BH ~20 fF) let ~4 nA follow 58 mV/us with ~10 mV lag.
XCD BH BH VH VH sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XB5 BH NBI VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XBS SB QN VS VS sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCE OB BH SB SB sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XB6 OB NBI VSS VSS sg13_hv_nmos w=2.25u l=10u ng=1 as=0.675p ad=0.675p ps=5.1u pd=5.1u
XFB OB QN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* HOLD boost of side B, same 1 : 1.5 ratio, ~5x (the 1 um legs carry ~1/4 of their W/L
* share): V_H falls up to ~0.6 V/us in an energize or a flip; 1 um channels keep the legs'
* gate load on NBI small (~20 fF)
* (each leg has its own switch: a shared one let BH leak ~9 nA into OB through the legs)
XB7 BH NBI HB1 VSS sg13_hv_nmos w=1.5u l=1u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XHB1 HB1 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XB8 OB NBI HB2 VSS sg13_hv_nmos w=2.25u l=1u ng=1 as=0.675p ad=0.675p ps=5.1u pd=5.1u
XHB2 HB2 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* --- latch, Q high = V_H chosen: OA and OB are squared by inverters with a low threshold
* (~0.7 V: 1 um / 0.45 um NMOS, 0.3 um / 2 um PMOS; OA and OB need move only ~0.7 V) into
* active-low set and reset of a NAND latch. A latch overpowered by a slowly rising set
* transistor stalled half-way, held there by its own disarming (bench maxsel, part 3a),
* hence full-swing gates here.
XSIP SN OA VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSIN SN OA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XRIP RN OB VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XRIN RN OB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* Q = NAND(SN, QB), QB = NAND(RN, Q); 0.5 um / 2 um devices: a slower flip (with 0.45 um ones
* ngspice stopped with "timestep too small" as the latch flipped)
XLQ1 Q SN VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLQ2 Q QB VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLQ3 Q SN LQM VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLQ4 LQM QB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLB1 QB RN VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLB2 QB Q VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLB3 QB RN LBM VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLB4 LBM Q VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* buffers: QN, QD (~90 fF of driver gates each, ~2 ns with 2 um / 1 um devices)
XQ1N QN Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XQ1P QN Q VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XQ2N QD QN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XQ2P QD QN VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* --- HOLD, delayed on its rising edge only: two 1 um / 4 um inverters, each loaded by a
* 0.5 pF MOS capacitor (~15 ns a stage), then NAND with HOLD itself: HN low = hold. The
* delay lets the flip switches' turn-on gate charge (~73 pC) come from V_H, not the decap.
XHD1N HD1 HOLD VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XHD1P HD1 HOLD VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XHC1 VSS HD1 VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XHD2N HD2 HD1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XHD2P HD2 HD1 VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XHC2 VSS HD2 VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* NAND(HOLD, HD2): 4 um devices; HOLD falling lifts HN at once
XHN1 HN HOLD HNM VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XHN2 HNM HD2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XHN3 HN HOLD VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XHN4 HN HD2 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* --- gate drivers of the selector switches (about 2.5 pF each), 2 um devices, ~10 ns
* edges (10 um ones gave ~1 ns edges, and ngspice stopped with "timestep too small" at the
* latch flip, bench maxsel part 1):
* G1 = NAND(QD, HN): the V_H switch closes when the latch chose V_H and no hold
XG1A G1 QD G1M VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XG1B G1M HN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XG1C G1 QD VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XG1D G1 HN VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* G2 = NOT QN: the VS switch closes when the latch chose VS (never held: it cannot feed the
* transducer). One stage fewer than G1: on a move to V_H the VS switch opens first.
XG2A G2 QN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XG2C G2 QN VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends maxsel
