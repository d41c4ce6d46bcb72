ls bench: level-shifter delay and break-before-make gap of the A and BP drivers
* A falls and BP rises on the same input edge (t = 200 ns), as the sequencer drives them
* at the end of an energize; A rises again at 400 ns (make edge of A, off edge of BP).
* Each driver carries its real switches: A two flip switches (tg, channel at 1.35 V),
* BP one nsw_lx and one psw (LX at 0 and VS). V_DDA: 2.7 V behind 2 ohm plus the decap.
* Gap (conservative): from the later of A's NMOS gate < 0.5 V and PMOS gate > V_DDA - 0.5 V
* to the earlier of BP's NMOS gate > 0.5 V and PMOS gate < V_DDA - 0.5 V.
VDDS vdds 0 {vdd}
VDDAS vddas 0 2.7
RDDA vddas vdda 2
XDC vdda 0 decap
VVS vs 0 {vs}
VCM cm 0 1.35
* inputs: PULSE sources with 5 ns edges into kit buffers, as the sequencer drives them
VINA ina 0 PWL(0 {vdd} 200n {vdd} 205n 0 400n 0 405n {vdd} 700n {vdd})
VINB inb 0 PWL(0 0 200n 0 205n {vdd} 400n {vdd} 405n 0 700n 0)
XBA a ina vdds 0 sg13g2_buf_2
XBB bp inb vdds 0 sg13g2_buf_2
XDA a ag agb aon vdda vdds 0 ls_buf NNO=20 NPO=5 NPB=20 NNB=2 NPD=12
XDB bp bpg bpgb bpon vdda vdds 0 ls_buf NNO=2 NPO=1 NPB=9 NNB=1 NPD=3
XT1 cm cm ag agb vdda 0 tg
XT2 cm cm ag agb vdda 0 tg
XN1 0 bpg 0 nsw_lx
XP1 vs vs bpgb psw
.control
set num_threads=1
tran 0.05n 700n
let vh = v(vdds)[0] / 2
meas tran t_a_in_f when v(a)=$&vh fall=1
meas tran t_b_in_r when v(bp)=$&vh rise=1
meas tran t_a_in_r when v(a)=$&vh rise=1
meas tran t_ag_f when v(ag)=1.35 fall=1
meas tran t_agb_r when v(agb)=1.35 rise=1
meas tran t_bpg_r when v(bpg)=1.35 rise=1
meas tran t_bpgb_f when v(bpgb)=1.35 fall=1
meas tran t_ag_r when v(ag)=1.35 rise=1
meas tran t_bpg_f when v(bpg)=1.35 fall=1
meas tran t_aoff1 when v(ag)=0.5 fall=1
meas tran t_aoff2 when v(agb)=2.2 rise=1
meas tran t_bon1 when v(bpg)=0.5 rise=1
meas tran t_bon2 when v(bpgb)=2.2 fall=1
meas tran vdda_min min v(vdda) from=190n to=300n
let d1 = (t_ag_f - t_a_in_f) * 1e9
let d2 = (t_agb_r - t_a_in_f) * 1e9
let d3 = (t_bpg_r - t_b_in_r) * 1e9
let d4 = (t_bpgb_f - t_b_in_r) * 1e9
let d5 = (t_ag_r - t_a_in_r) * 1e9
echo "a_off_delay_ns = $&d1"
echo "a_offb_delay_ns = $&d2"
echo "bp_on_delay_ns = $&d3"
echo "bp_onb_delay_ns = $&d4"
echo "a_on_delay_ns = $&d5"
let m12 = 0.5 * (d1 + d2 + abs(d1 - d2))
let m34 = 0.5 * (d3 + d4 + abs(d3 - d4))
let m14 = 0.5 * (m12 + m34 + abs(m12 - m34))
let ls_delay_ns = 0.5 * (m14 + d5 + abs(m14 - d5))
let aoff = 0.5 * (t_aoff1 + t_aoff2 + abs(t_aoff1 - t_aoff2))
let bon = 0.5 * (t_bon1 + t_bon2 - abs(t_bon1 - t_bon2))
let bbm_gap_ns = (bon - aoff) * 1e9
* charge from the V_DDA source on each edge (the window covers the decap's recharge, and starts
* after the initial settling); gate-drive power for ~3 transfers and one flip a half period,
* 260 half periods a second, each transfer and the flip taken as one pair of edges (upper bound)
meas tran q_off_on integ i(vddas) from=150n to=390n
meas tran q_on_off integ i(vddas) from=390n to=690n
let q1_pc = -q_off_on * 1e12
let q2_pc = -q_on_off * 1e12
echo "charge_a_off_bp_on_pc = $&q1_pc"
echo "charge_a_on_bp_off_pc = $&q2_pc"
let gate_power_uw = 4 * (q1_pc + q2_pc) * 1e-12 * 2.7 * 260 * 1e6
print ls_delay_ns bbm_gap_ns gate_power_uw
.endc
.end
