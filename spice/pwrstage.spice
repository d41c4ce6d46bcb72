* ------------------------------------------------------------------------------------------
* pwrstage.spice  power stage: switches, drivers, LX park, supply selector
* ------------------------------------------------------------------------------------------
.subckt pwrstage PT_P PT_N LX_P LX_N VS VH VDDA VDD VSS SP SN A BP BN IB POR_N
* Topology
*  PT_P -- tg -- LX_P --[L]-- LX_N -- tg -- PT_N       flip / energize (A)
*  PT_N to 0: nsw_pt (SP)      PT_P to 0: nsw_pt (SN)
*  LX_P to 0: nsw_lx (NSW_BP, on BP or the park)   LX_N to VS: psw (PSW_BP, on BP alone)
*  LX_N to 0: nsw_lx (NSW_BN, on BN or the park)   LX_P to VS: psw (PSW_BN, on BN alone)
* Whenever A and both B phases are open, both LX ground switches are closed (the park), so a
* flip's leftover current circulates and decays instead of ringing on LX. Each interlock comes
* from the gates themselves (drv_a, drv_n, drv_p): A closes only with both ground switches
* sensed open; a ground switch closes only with A and its node's output PMOS sensed open; an
* output PMOS closes only with A and its node's ground switch sensed open. The park closes as
* soon as A is sensed open (AOFF); a B phase's two switches wait ~1.5 ns longer (AOFFD), so the
* inductor's current has begun to swing both LX nodes and neither is pulled past a rail through
* the MIM between them. VDD-good holds A and both PMOS open and SP, SN and the park closed until
* VDD is up, and its copy on VDD (POR_N) holds the sequencer in reset until then.
* --- flip / energize switches
XTGP PT_P LX_P AG AGB VDDA VSS tg
XTGN PT_N LX_N AG AGB VDDA VSS tg
* --- ground switches of the transducer
XSP PT_N SPG VSS nsw_pt
XSN PT_P SNG VSS nsw_pt
* --- inductor-node switches: each node has one ground NMOS and one output PMOS
XNBP LX_P NPG VSS nsw_lx
XPBP LX_N VS PPG psw
XNBN LX_N NNG VSS nsw_lx
XPBN LX_P VS PNG psw
* --- level shifters VDD -> V_DDA, one for each sequencer output; while VDD is not good each
* is held (OKB) in the state of the sequencer's reset: A, BP, BN open, SP, SN closed
XLA A OKB VSS AY AYB VDDA VDD VSS lshift
XLBP BP OKB VSS BPY BPYB VDDA VDD VSS lshift
XLBN BN OKB VSS BNY BNYB VDDA VDD VSS lshift
XLSP SP VSS OKB SPY SPYB VDDA VDD VSS lshift
XLSN SN VSS OKB SNY SNYB VDDA VDD VSS lshift
XOK OK OKB VDDA VDD VSS vddok
XPOR OK OKB POR_N VDD VSS por_shift
* --- drivers. Loads: A: G 2 x 5000 um HV NMOS (~27 pF), GB 2 x 3000 um HV PMOS (~16 pF);
* ground switch: G 800 um NMOS (~2.2 pF), on edge fast for the park (60 um pull-up);
* output PMOS: GB 2600 um (~7 pF), off edge fast (90 um pull-up); SP, SN: 60 um NMOS (~0.2 pF)
XDA AY OK NOFFP NOFFN AG AGB AOFF AOFFD VDDA VSS drv_a NNO=20 NPO=5 NPB=20 NNB=2 NPD=12
XDNP BPY BNY AY OK AOFF AOFFD POFFP NPG NOFFP VDDA VSS drv_n NNO=2 NPO=6
XDNN BNY BPY AY OK AOFF AOFFD POFFN NNG NOFFN VDDA VSS drv_n NNO=2 NPO=6
XDPP BPY OK AOFFD NOFFN PPG POFFN VDDA VSS drv_p NPB=9 NNB=6 NPD=4
XDPN BNY OK AOFFD NOFFP PNG POFFP VDDA VSS drv_p NPB=9 NNB=6 NPD=4
XDSP SPYB OK SPG VDDA VSS drv_s
XDSN SNYB OK SNG VDDA VSS drv_s
* --- supply selector and its decap; HOLD is A's level in the V_DDA domain, ahead of the gates
XMS PT_P PT_N VS AY VH VDDA VSS IB maxsel
XDC VDDA VSS decap
* --- LX capacitance: 12 mA must move each LX node < 1 V in the break-before-make gap.
* In that gap the inductor current drives LX_P down and LX_N
* up, a differential move, so the MIM sits between the two nodes: 103 um x 103 um (~16 pF)
* plus half of the switches' ~6 pF to ground on each side holds each node to ~0.9 V in 3.3 ns.
* Across the nodes it charges from PT_P to PT_N when A closes, like a small part of C_P, and
* does not pull the floating transducer's common mode (a MIM to ground on each side did:
* PT_N fell to -0.78 V at the flip's start)
XCX LX_P LX_N cap_cmim w=103u l=103u
* --- wire load estimates: the long gate nets, the LX nodes, V_DDA, and the interlock nets
* that run between the drivers (~100 um of Metal2 each)
CWAG AG VSS 1p
CWAGB AGB VSS 1p
CWLP LX_P VSS 0.5p
CWLN LX_N VSS 0.5p
CWDA VDDA VSS 1p
CWAO AOFF VSS 20f
CWAD AOFFD VSS 20f
CWNP NOFFP VSS 10f
CWNN NOFFN VSS 10f
CWPP POFFP VSS 10f
CWPN POFFN VSS 10f
CWOK OK VSS 20f
CWOKB OKB VSS 20f
.ends pwrstage
