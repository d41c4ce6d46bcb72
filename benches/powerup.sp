powerup bench: VDD rises from 0 with V_S at 3.0 V and every level shifter's latch in its worst state
* The storage node (10 uF with 20 mohm ESR beside a source through 1 ohm) and V_DDA come up
* first: the source ramps from 0 to 3.0 V over 5 us, and V_S settles to within 1 mV of it by
* 80 us (the 10 us time constant). VDD then ramps from 0 to its corner value between 80 us and
* 90 us, as the sequencer's outputs in reset (SP, SN high; A, BP, BN low) follow it through kit
* buffers on VDD. The bias block's 10 nA sink on IB rises with the source.
* Every node starts at 0 with every source at 0 (uic), so no operating point is needed. The
* operating point with V_S up failed at ss_cold, and ngspice's transient fallback then started
* the run with V_S at 1.90 V and OK high while VDD was 0.
* Latches: VDD-good's force NMOS holds each shifter in its safe state while VDD is low, so no
* initial condition can keep a latch in its wrong state until VDD moves. Bench current pulses
* into both latch nodes (2 mA in, 0.1 mA out, 20 ns with 2 ns edges) set each one in the state
* that would do harm if it reached the switches (A, BP and BN closed, SP and SN open) and
* release it as VDD starts to rise. Each pulse drives its node about a diode past its rail
* (the node pulled up above V_DDA, the other below ground), and the excess returns to V_S
* before the measurement window opens. VDD-good's force NMOS then restores every latch within
* about 10 ns. The VDD-good detector must hold A and both output PMOS open and SP, SN and the
* park closed until VDD is up, and POR_N low until then. POR_N's load is the
* sequencer's input buffer and wire as 25 fF: a kit buffer there, its output unloaded, threw the
* operating point onto ngspice's transient fallback at ff_hot (OK started high).
* Figures: ics_max_ma      largest current from the storage node into the stage's VS pin (VAM),
*                          from 50 ns after the pulses' release to the end
*          ok_pre_max_v    highest OK before VDD starts to rise (V_DDA coming up, VDD at 0);
*                          no row reads it
*          vdd_at_ok_v     VDD when OK rises (half of V_DDA) on VDD's ramp
*          vdd_at_por_v    VDD when POR_N, the sequencer's reset, first rises through 0.5 V
*          ag_max_v        highest gate voltage of A before OK (NMOS half)
*          pgb_min_v       lowest gate of either output PMOS before OK, less V_DDA
*          park_min_v      lowest gate of either ground switch of LX before OK
*          pt_max_v        highest PT_P or PT_N before OK
* The last four are taken from 50 ns after the pulses' release to OK's rise.
* TMAX 1 ns: the latches flip slowly as VDD rises and then regenerate within a nanosecond; a
* longer step across that stops ngspice (timestep too small).
.include ../spice/pwrstage.spice
VDDS vdds 0 PWL(0 0 80u 0 90u {vdd})
CP pp pn 23n
RPP pp 0 100meg
RPN pn 0 100meg
L1 lp li 220u
RL1 li ln 4.9 tc1=0.0039
VAM vs vsi 0
CS vs cse 10u
RCS cse 0 20m
VVS vsx 0 PWL(0 0 5u 3.0)
RVS vsx vs 1
IB ib 0 PWL(0 0 5u 10n)
XBS sp vdds vdds 0 sg13g2_buf_2
XBN sn vdds vdds 0 sg13g2_buf_2
XBA a 0 vdds 0 sg13g2_buf_2
XBB bp 0 vdds 0 sg13g2_buf_2
XBC bn 0 vdds 0 sg13g2_buf_2
CPOR por_n 0 25f
XS pp pn lp ln vsi vh vdda vdds 0 sp sn a bp bn ib por_n pwrstage
* latch set pulses, released at 80 us
.param ton=79.976u tup=79.978u tdn=79.998u toff=80u
IAX  0          xs.xla.x   PWL(0 0 {ton} 0 {tup} 2m   {tdn} 2m   {toff} 0)
IAXB xs.xla.xb  0          PWL(0 0 {ton} 0 {tup} 0.1m {tdn} 0.1m {toff} 0)
IBPX 0          xs.xlbp.x  PWL(0 0 {ton} 0 {tup} 2m   {tdn} 2m   {toff} 0)
IBPB xs.xlbp.xb 0          PWL(0 0 {ton} 0 {tup} 0.1m {tdn} 0.1m {toff} 0)
IBNX 0          xs.xlbn.x  PWL(0 0 {ton} 0 {tup} 2m   {tdn} 2m   {toff} 0)
IBNB xs.xlbn.xb 0          PWL(0 0 {ton} 0 {tup} 0.1m {tdn} 0.1m {toff} 0)
ISPB 0          xs.xlsp.xb PWL(0 0 {ton} 0 {tup} 2m   {tdn} 2m   {toff} 0)
ISPX xs.xlsp.x  0          PWL(0 0 {ton} 0 {tup} 0.1m {tdn} 0.1m {toff} 0)
ISNB 0          xs.xlsn.xb PWL(0 0 {ton} 0 {tup} 2m   {tdn} 2m   {toff} 0)
ISNX xs.xlsn.x  0          PWL(0 0 {ton} 0 {tup} 0.1m {tdn} 0.1m {toff} 0)
.control
set num_threads=1
save vs i(vam) vdda vdds lp ln pp pn xs.ok xs.ag xs.ppg xs.png xs.npg xs.nng por_n
tran 1n 95u 0 1n uic
let ics = abs(i(vam))
meas tran ics_max max ics from=80.05u to=95u
let ics_max_ma = ics_max * 1e3
meas tran ok_pre_max_v max v(xs.ok) from=0 to=80u
meas tran t_ok when v(xs.ok)=1.5 rise=1 td=80u
meas tran vdd_at_ok_v find v(vdds) when v(xs.ok)=1.5 rise=1 td=80u
meas tran vdd_at_por_v find v(vdds) when v(por_n)=0.5 rise=1
meas tran ag_max_v max v(xs.ag) from=80.05u to=$&t_ok
let pgbp = v(xs.ppg) - v(vdda)
let pgbn = v(xs.png) - v(vdda)
meas tran pgbp_min min pgbp from=80.05u to=$&t_ok
meas tran pgbn_min min pgbn from=80.05u to=$&t_ok
let pgb_min_v = 0.5 * (pgbp_min + pgbn_min - abs(pgbp_min - pgbn_min))
meas tran npg_min min v(xs.npg) from=80.05u to=$&t_ok
meas tran nng_min min v(xs.nng) from=80.05u to=$&t_ok
let park_min_v = 0.5 * (npg_min + nng_min - abs(npg_min - nng_min))
meas tran ptp_max max v(pp) from=80.05u to=$&t_ok
meas tran ptn_max max v(pn) from=80.05u to=$&t_ok
let pt_max_v = 0.5 * (ptp_max + ptn_max + abs(ptp_max - ptn_max))
echo "ics_max_ma = $&ics_max_ma"
echo "ok_pre_max_v = $&ok_pre_max_v"
echo "pgb_min_v = $&pgb_min_v"
echo "park_min_v = $&park_min_v"
echo "pt_max_v = $&pt_max_v"
.endc
.end
