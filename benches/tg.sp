tg bench: on-resistance of the flip switch at three common modes, and the flip loop resistance
* V_DDA held at 2.7 V (the flip's start, V_m = 2.7 V); gates driven static through 1 kohm.
* TG alone: 1 mA forced from PT to LX, LX held at the common mode; R = (V(M) - V(LX)) / 1 mA.
VDDA vdda 0 2.7
VG g0 0 2.7
RG g0 g 1k
VGB gb0 0 0
RGB gb0 gb 1k
* device under test at the three common modes (three copies)
XLO ptl lxl g gb vdda 0 tg
XMI ptm lxm g gb vdda 0 tg
XHI pth lxh g gb vdda 0 tg
IL 0 ptl 1m
IM 0 ptm 1m
IH 0 pth 1m
VLL lxl 0 0.3
VLM lxm 0 1.35
VLH lxh 0 2.4
* flip loop at mid-swing: PT_P - tg - LX_P - inductor ESR - LX_N - tg - PT_N, both switches
* at 1.35 V common mode; the ESR is 4.9 ohm at 27 C, +0.39 %/K (the bench's inductor model)
XL1 lp1 lx1 g gb vdda 0 tg
RESR lx1 lx2 4.9 tc1=0.0039
XL2 lp2 lx2 g gb vdda 0 tg
IP 0 lp1 1m
VLN lp2 0 1.35
.control
op
let tg_ron_lo = (v(xlo.m) - v(lxl)) / 1m
let tg_ron_mid = (v(xmi.m) - v(lxm)) / 1m
let tg_ron_hi = (v(xhi.m) - v(lxh)) / 1m
let rppd_ohm = (v(ptm) - v(xmi.m)) / 1m
let loop_r_ohm = (v(lp1) - v(lp2)) / 1m
* the same loop at the ends of the swing: PT_P + PT_N stays at V_m while C_P floats, so one
* switch stands at 0.3 V while the other is at 2.4 V
let loop_r_edge_ohm = loop_r_ohm - 2 * tg_ron_mid + tg_ron_lo + tg_ron_hi
print tg_ron_lo tg_ron_mid tg_ron_hi rppd_ohm loop_r_ohm loop_r_edge_ohm
.endc
.end
