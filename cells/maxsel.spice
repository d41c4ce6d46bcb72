* maxsel: V_H = max(PT_P, PT_N) and V_DDA = max(V_H, VS).
* V_H comes from two cross-coupled PMOS. V_DDA comes from a comparator (V_H against VS) that
* gives the chosen selector PMOS full drive (design review DR-2: a plain cross-coupled pair
* leaves V_DDA unfed while V_H and VS are within |V_tp|). A weak cross-coupled pair beside it
* starts V_DDA up from nothing and catches differences beyond |V_tp|.
* HOLD (high from just before the flip/energize switches close until they open) opens the V_H
* selector switch ~30 ns after it rises and gives it back at once when it falls. While A is
* closed V_H only falls (energize, flip), and a nA comparator is far too slow to leave it in
* time: V_DDA would follow V_H down into the transducer. The decap holds V_DDA meanwhile
* (independent of VS, which may be 1.5 V). The 30 ns let the flip switches' turn-on gate
* charge come through V_H rather than from the decap alone.
* Ports: PT_P, PT_N  transducer terminals
*        VS    storage node
*        HOLD  V_DDA-domain logic, high while the flip/energize switches are closed (the A
*              driver's early level)
*        VH    output, max(PT_P, PT_N)
*        VDDA  output, max(V_H, VS); the decap sits outside (cell decap)
*        VSS   ground
*        IB    bias input: the bias block sinks 10 nA from this pin
* Current: 10 nA (IB) + 10 nA (NMOS bias) from V_DDA, 5 nA from V_H, 5 nA from VS.
.subckt maxsel PT_P PT_N VS HOLD VH VDDA VSS IB
* --- V_H: cross-coupled pair, 1000 um each (6.6 ohm at V_sg 2.5 V): on the A turn-on edge
* it carries ~5 mA of gate charge from C_P towards V_DDA with < 50 mV drop
XH1 VH PT_N PT_P VH sg13_hv_pmos w=1000u l=0.45u ng=50 as=196p ad=190p ps=1060u pd=1019u
XH2 VH PT_P PT_N VH sg13_hv_pmos w=1000u l=0.45u ng=50 as=196p ad=190p ps=1060u pd=1019u
* --- selector switches with full drive, 1000 um each, as above
XSH VDDA G1 VH VDDA sg13_hv_pmos w=1000u l=0.45u ng=50 as=196p ad=190p ps=1060u pd=1019u
XSS VDDA G2 VS VDDA sg13_hv_pmos w=1000u l=0.45u ng=50 as=196p ad=190p ps=1060u pd=1019u
* --- weak cross-coupled pair: start-up and large differences only; 4 um
XWH VDDA VS VH VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWS VDDA VH VS VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- bias: 10 nA sunk from IB through a PMOS diode, mirrored 1:1 to an NMOS diode;
* long channels keep the devices in weak inversion at a few nA
XB0 IB IB VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1 NBI IB VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2 NBI NBI VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- comparator, common-gate: V_H and VS sit at the top rail, where an NMOS pair has no
* headroom (its drain and source both sit ~0.8 V below V_DDA), so the inputs drive PMOS
* sources. XCB is diode-connected on VS and sets BG; XCA on V_H shares BG: V_H > VS makes
* XCA carry more than its 5 nA sink and lifts OC towards V_H. 2 um / 4 um, each in its
* own well at its own source, so body effect cancels; a few mV of offset.
XCA OC BG VH VH sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB BG BG VS VS sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 5 nA sinks: half the diode's W/L
XB3 BG NBI VSS VSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4 OC NBI VSS VSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* squaring inverters: the first has 0.5 um / 1 um devices: ~5 fF on OC, so the 5 nA sink
* pulls OC through the threshold in ~3 us (a 1 um / 4 um inverter took ~17 us, longer than
* a flip), and a crowbar of a few uA for ~2 us an event; O3 high when VS > V_H, O4 high
* when V_H > VS
XQ1N O3 OC VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ1P O3 OC VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ2N O4 O3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQ2P O4 O3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- HOLD, delayed on its rising edge only: two 1 um / 4 um inverters, each loaded by a
* 0.5 pF MOS capacitor (~15 ns a stage), then NAND with HOLD itself: HN low = hold. The
* delay lets the flip switches' turn-on gate charge (~73 pC) come from V_H, not the decap.
XHD1N HD1 HOLD VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHD1P HD1 HOLD VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHC1 VSS HD1 VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XHD2N HD2 HD1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHD2P HD2 HD1 VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHC2 VSS HD2 VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* NAND(HOLD, HD2): 4 um devices; HOLD falling lifts HN at once
XHN1 HN HOLD HNM VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHN2 HNM HD2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHN3 HN HOLD VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHN4 HN HD2 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- gate drivers of the selector switches (about 2.5 pF each), 10 um devices, ~2 ns:
* G1 = NAND(O4, HN): the V_H switch closes when V_H > VS and no hold
XG1A G1 O4 G1M VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XG1B G1M HN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XG1C G1 O4 VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XG1D G1 HN VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* G2 = NOT O3: the VS switch closes when VS > V_H (never held: it cannot feed the transducer)
XG2A G2 O3 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XG2C G2 O3 VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends maxsel
