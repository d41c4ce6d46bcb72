powerup bench: VDD rises from 0 with V_S at 3.0 V and every level shifter's latch in its worst state
* The storage node (10 uF with 20 mohm ESR beside a 3.0 V source through 1 ohm) holds V_S at
* 3.0 V, and V_DDA follows it through the selector; VDD ramps from 0 to its corner
* value between 1 us and 11 us, as the sequencer's outputs in reset (SP, SN high; A, BP, BN low)
* follow it through kit buffers on VDD. Each level shifter's latch starts in the state that would
* do harm if it reached the switches: A, BP and BN closed, SP and SN open. The VDD-good detector
* must hold A and both output PMOS open and SP, SN and the park closed until VDD is up, and
* POR_N low until then. POR_N's load is the sequencer's input buffer and wire as 25 fF: a kit
* buffer there, its output unloaded, threw the operating point onto ngspice's transient
* fallback at ff_hot (OK started high).
* Figures: ics_max_ma      largest current from the storage node into the stage's VS pin (VAM),
*                          from 50 ns on (the first 50 ns release the bench's initial conditions)
*          vdd_at_ok_v     VDD when OK rises (half of V_DDA)
*          vdd_at_por_v    VDD when POR_N, the sequencer's reset, first rises through 0.5 V
*          ag_max_v        highest gate voltage of A before OK (NMOS half)
*          pgb_min_v       lowest gate of either output PMOS before OK, less V_DDA
*          park_min_v      lowest gate of either ground switch of LX before OK
*          pt_max_v        highest PT_P or PT_N before OK
* TMAX 1 ns: the latches that start in the wrong state flip slowly as VDD rises and then
* regenerate within a nanosecond; a longer step across that stops ngspice (timestep too small).
.include ../spice/pwrstage.spice
VDDS vdds 0 PWL(0 0 1u 0 11u {vdd})
CP pp pn 23n
RPP pp 0 100meg
RPN pn 0 100meg
L1 lp li 220u
RL1 li ln 4.9 tc1=0.0039
VAM vs vsi 0
CS vs cse 10u
RCS cse 0 20m
VVS vsx 0 3.0
RVS vsx vs 1
IB ib 0 10n
XBS sp vdds vdds 0 sg13g2_buf_2
XBN sn vdds vdds 0 sg13g2_buf_2
XBA a 0 vdds 0 sg13g2_buf_2
XBB bp 0 vdds 0 sg13g2_buf_2
XBC bn 0 vdds 0 sg13g2_buf_2
CPOR por_n 0 25f
XS pp pn lp ln vsi vh vdda vdds 0 sp sn a bp bn ib por_n pwrstage
.ic v(xs.xla.x)=3.0 v(xs.xla.xb)=0 v(xs.xlbp.x)=3.0 v(xs.xlbp.xb)=0 v(xs.xlbn.x)=3.0 v(xs.xlbn.xb)=0
+ v(xs.xlsp.x)=0 v(xs.xlsp.xb)=3.0 v(xs.xlsn.x)=0 v(xs.xlsn.xb)=3.0
.nodeset v(xs.ok)=0 v(xs.xok.d)=3.0
.control
set num_threads=1
save vs i(vam) vdda vdds lp ln pp pn xs.ok xs.ag xs.ppg xs.png xs.npg xs.nng por_n
tran 1n 16u 0 1n
let ics = abs(i(vam))
meas tran ics_max max ics from=50n to=16u
let ics_max_ma = ics_max * 1e3
meas tran t_ok when v(xs.ok)=1.5 rise=1
meas tran vdd_at_ok_v find v(vdds) when v(xs.ok)=1.5 rise=1
meas tran vdd_at_por_v find v(vdds) when v(por_n)=0.5 rise=1
meas tran ag_max_v max v(xs.ag) from=50n to=$&t_ok
let pgbp = v(xs.ppg) - v(vdda)
let pgbn = v(xs.png) - v(vdda)
meas tran pgbp_min min pgbp from=50n to=$&t_ok
meas tran pgbn_min min pgbn from=50n to=$&t_ok
let pgb_min_v = 0.5 * (pgbp_min + pgbn_min - abs(pgbp_min - pgbn_min))
meas tran npg_min min v(xs.npg) from=50n to=$&t_ok
meas tran nng_min min v(xs.nng) from=50n to=$&t_ok
let park_min_v = 0.5 * (npg_min + nng_min - abs(npg_min - nng_min))
meas tran ptp_max max v(pp) from=50n to=$&t_ok
meas tran ptn_max max v(pn) from=50n to=$&t_ok
let pt_max_v = 0.5 * (ptp_max + ptn_max + abs(ptp_max - ptn_max))
echo "ics_max_ma = $&ics_max_ma"
echo "pgb_min_v = $&pgb_min_v"
echo "park_min_v = $&park_min_v"
echo "pt_max_v = $&pt_max_v"
.endc
.end
