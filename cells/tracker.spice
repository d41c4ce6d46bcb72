* tracker: voltage tracker on a hold capacitor, shared by the peak detector and the V_m
* track-and-hold (architecture, sections 4 and 5).
* Amplifier: symmetrical OTA, HV PMOS input pair; its output current charges C_T through a
* PMOS diode (tracking upward only), or straight through the reset switch (both ways).
* One loop: OTA (gm ~ 55 nS at 4 nA) into C_T = 2 pF, unity gain near 4 kHz; the mirror
* poles (2 nA into ~20 fF) sit two decades higher.
* Decision: a third output branch ZD gets the same two currents (I2 sourced, I1 sunk) but
* no capacitor: it rests at VSUP while the OTA charges C_T and falls, with only ~4 fF to
* discharge, as soon as the OTA's current reverses (input turned down, or in the hold
* state input below CT). The amplifier that tracked also decides, so its offset cancels
* (design review, DR-1).
* Modes (VDD logic in):  TRK=1, HLD=0: reset, follows IN both ways (Z tied to CT)
*                        TRK=0, HLD=0: tracks IN upward, holds, ZD falls when IN turns down
*                        HLD=1       : holds CT (charge path open), ZD = (IN > CT)
* Ports: IN   input (0 to VSUP - 0.75 V)
*        FB   amplifier's feedback input (tied to CT in use; separate for the loop bench)
*        CT   hold capacitor node
*        ZD   decision node (to hcmp): near VSUP while IN >= CT, falls when IN < CT
*        TRK  VDD logic, high = reset (follow both ways)
*        HLD  VDD logic, high = hold (lock)
*        ACT  VDD logic out, high while the decision is valid (not reset)
*        VSUP supply of the analog part (V_DDA in the peak detector, VDD in the V_m hold)
*        VDD  control logic supply;  VSS ground
*        IB   bias: the bias block sinks 10 nA from it through the diode-connected PMOS;
*             the node is the PMOS gate bias (VSUP - V_SG at 10 nA) for the neighbouring leaves
.subckt tracker IN FB CT ZD TRK HLD ACT VSUP VDD VSS IB
* --- bias: diode-connected PMOS carries the 10 nA sunk at IB; L = 4 um for mirror matching
XMPR IB IB VSUP VSUP sg13_hv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* --- OTA tail: 0.6/4 um against the 2/4 um diode, ~4 nA (narrow devices copy ~15 % high)
XMPT TL IB VSUP VSUP sg13_hv_pmos w=0.6u l=4u as=0.18p ad=0.18p ps=1.8u pd=1.8u
* input pair, wells tied to the tail node: 20/1 um puts V_SG at 0.39 V (tt), 0.53 V
* (ss_cold) at 2 nA, so IN = 0.3 V still fits under VDD = 1.08 V
XM1 D1 IN TL TL sg13_hv_pmos w=20u l=1u as=6p ad=6p ps=40.6u pd=40.6u
XM2 D2 FB TL TL sg13_hv_pmos w=20u l=1u as=6p ad=6p ps=40.6u pd=40.6u
* NMOS loads, 1/4 um: V_GS ~0.45 V keeps the pair saturated at IN = 0.3 V
XMN1 D1 D1 VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN2 D2 D2 VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN1B Z D1 VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN2B P3 D2 VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* PMOS output mirror: Z reaches VSUP - 0.1 V, so the charging diode fits above CT
XMP3 P3 P3 VSUP VSUP sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMP3B Z P3 VSUP VSUP sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* decision branch: copies of I2 (source) and I1 (sink), same sizes as the Z branch
XMP3C ZD P3 VSUP VSUP sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN1C ZD D1 VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* --- charging diode Z -> DD (upward only); well at VSUP so CT above Z never forward-biases
* it; 4/1 um: V_SG ~0.45 V at 1 nA
XMD Z DD DD VSUP sg13_hv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* lock switch DD -> CT, closed unless HLD (minimum TG: 0.1 fC of injected charge)
XMLN DD HLDB_H CT VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMLP DD HLD_H CT VSUP sg13_hv_pmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* reset switch Z -> CT (minimum TG)
XMRN Z RS_H CT VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRP Z RSB_H CT VSUP sg13_hv_pmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* hold capacitor: 37 x 37 um MIM = 2.05 pF; top plate on CT
XCT CT VSS cap_cmim w=37u l=37u
* --- control logic (VDD, HV devices for low leakage)
* TRKB = not TRK; HLDB = not HLD; RS = TRK and not HLD = NOR(TRKB, HLD); ACT = not RS
XI1P TRKB TRK VDD VDD sg13_hv_pmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XI1N TRKB TRK VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XI2P HLDB HLD VDD VDD sg13_hv_pmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XI2N HLDB HLD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XO1P NO1 TRKB VDD VDD sg13_hv_pmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u
XO2P RS HLD NO1 VDD sg13_hv_pmos w=1.2u l=0.45u as=0.36p ad=0.36p ps=3u pd=3u
XO1N RS TRKB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XO2N RS HLD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XI3P ACT RS VDD VDD sg13_hv_pmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XI3N ACT RS VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* --- level shifters VDD -> VSUP (cross-coupled, no static current): NMOS 2/0.45 um at
* V_GS = VDD beats PMOS 0.3/4 um at V_SG up to 3.6 V
XLA1 RSB_H RS VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLA2 RS_H ACT VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLA3 RSB_H RS_H VSUP VSUP sg13_hv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLA4 RS_H RSB_H VSUP VSUP sg13_hv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLB1 HLDB_H HLD VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLB2 HLD_H HLDB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLB3 HLDB_H HLD_H VSUP VSUP sg13_hv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLB4 HLD_H HLDB_H VSUP VSUP sg13_hv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends tracker
