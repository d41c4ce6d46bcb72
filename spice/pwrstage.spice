* pwrstage: the eight-switch power stage of himmel-flip with its drivers and supply selector
* (architecture, sections 2 and 4).
*  PT_P -- tg -- LX_P --[L]-- LX_N -- tg -- PT_N       flip / energize (A)
*  PT_N to 0: nsw_pt (SP)      PT_P to 0: nsw_pt (SN)
*  LX_P to 0: nsw_lx (BP)      LX_N to VS: psw (BP)
*  LX_N to 0: nsw_lx (BN)      LX_P to VS: psw (BN)
* Ports: PT_P, PT_N transducer; LX_P, LX_N inductor; VS storage node; VH, VDDA outputs of
*        maxsel; VDD control supply; VSS ground; SP, SN, A, BP, BN VDD-domain logic from the
*        sequencer, high = closed; IB bias input of maxsel (the bias block sinks 10 nA)
.subckt pwrstage PT_P PT_N LX_P LX_N VS VH VDDA VDD VSS SP SN A BP BN IB
* --- flip / energize switches
XTGP PT_P LX_P AG AGB VDDA VSS tg
XTGN PT_N LX_N AG AGB VDDA VSS tg
* --- ground switches of the transducer
XSP PT_N SPG VSS nsw_pt
XSN PT_P SNG VSS nsw_pt
* --- inductor-node switches
XNBP LX_P BPG VSS nsw_lx
XPBP LX_N VS BPGB psw
XNBN LX_N BNG VSS nsw_lx
XPBN LX_P VS BNGB psw
* --- drivers. Loads: A: OUT 2 x 5000 um HV NMOS (~27 pF), OUTB 2 x 3000 um HV PMOS (~16 pF);
* B: OUT 800 um NMOS (~2.2 pF), OUTB 2600 um PMOS (~7 pF); S: OUT 60 um NMOS (~0.2 pF)
XDA A AG AGB AON VDDA VDD VSS ls_buf NNO=20 NPO=5 NPB=20 NNB=2 NPD=12
XDBP BP BPG BPGB BPON VDDA VDD VSS ls_buf NNO=2 NPO=1 NPB=9 NNB=1 NPD=3
XDBN BN BNG BNGB BNON VDDA VDD VSS ls_buf NNO=2 NPO=1 NPB=9 NNB=1 NPD=3
XDSP SP SPG SPGB SPON VDDA VDD VSS ls_buf NNO=1 NPO=1 NPB=1 NNB=1 NPD=1
XDSN SN SNG SNGB SNON VDDA VDD VSS ls_buf NNO=1 NPO=1 NPB=1 NNB=1 NPD=1
* --- supply selector and its decap; HOLD is the A driver's early level (its shifter node X)
XMS PT_P PT_N VS AON VH VDDA VSS IB maxsel
XDC VDDA VSS decap
* --- LX capacitance: 12 mA must move each LX node < 1 V in the 1 to 5 ns break-before-make
* gap (architecture, section 5). In that gap the inductor current drives LX_P down and LX_N
* up, a differential move, so the MIM sits between the two nodes: 103 um x 103 um (~16 pF)
* plus half of the switches' ~6 pF to ground on each side holds each node to ~0.9 V in 3.3 ns.
* Across the nodes it charges from PT_P to PT_N when A closes, like a small part of C_P, and
* does not pull the floating transducer's common mode (a MIM to ground on each side did:
* PT_N fell to -0.78 V at the flip's start)
XCX LX_P LX_N cap_cmim w=103u l=103u
* --- wire load estimates
CWAG AG VSS 1p
CWAGB AGB VSS 1p
CWLP LX_P VSS 0.5p
CWLN LX_N VSS 0.5p
CWDA VDDA VSS 1p
.ends pwrstage
