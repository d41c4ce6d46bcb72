ls bench: switch order and gaps of the power stage's drivers, one transfer and one flip into the park
* The whole power stage with its transducer capacitor (23 nF), inductor and storage node, driven
* as the sequencer drives it: from the park (SP closed), A closes at 2.1 us for 1.0 us (energize),
* on its falling edge BP closes until 4.085 us (the inductor's zero current, set from the bench);
* SP opens at 5.0 us, A closes at 5.1 us for 7.0 us (flip) and opens into the park.
* A switch is taken as closed from its gate's threshold: an NMOS gate above 0.5 V, a PMOS gate
* below V_DDA - 0.5 V (V_DDA read at the same instant); open on the other side of it.
* Figures, in ns:
*   a_on_gap_ns      park open (both ground switches) to A closing, energize and flip (least)
*   a_b_gap_ns       A open to BP's ground switch closing (LX_P), end of energize
*   a_pb_gap_ns      A open to BP's output PMOS closing (LX_N), end of energize
*   park_gap_ns      A open to the park closed on both nodes, end of flip (at most 1.5 ns)
*   pmos_park_gap_ns BP's output PMOS open to the park closing on its node (LX_N), end of B;
*                    the break-before-make of a PMOS and NMOS pair on one node (1 to 5 ns)
*   ls_delay_ns      the sequencer's A edge to A's gates, the slowest of its edges
* Logic from kit buffers fed by PWL sources with 5 ns edges; the bias block's 10 nA sink on IB.
.include ../spice/pwrstage.spice
* time-step marks, 0.25 ns apart for 20 ns from each logic edge (a source on a node of its own)
.include ../build/bench/stage_marks.inc
.include stage_harness.inc
.control
set num_threads=1
save a vdds vdda xs.ag xs.agb xs.npg xs.nng xs.ppg xs.png
* Start from VDD = 0, rising in 50 ns, as bench pwrstage does. With VDD up the operating point
* failed at ss_cold, and ngspice's transient fallback stopped with C_S still charging through
* the V_S source's 1 ohm (V_S at 1.58 V), which slowed the B phase's switches. VDD-good holds
* SN closed for up to 1.2 us (ss_hot), so C_P takes the harness's 62.1 nC from 1.25 to 2.0 us.
let vdd_v = @vdds[dc]
alter @vdds[pwl] = [ 0 0 50n $&vdd_v ]
alter @ipt[pwl] = [ 0 0 1.25u 0 1.3u 88.71m 1.95u 88.71m 2.0u 0 ]
tran 2n 12.6u 0 2n
let vh = v(vdds)[length(v(vdds)) - 1] / 2
let agb = v(xs.agb) - v(vdda)
let ppg = v(xs.ppg) - v(vdda)
* energize start (park opens, then A closes), and flip start
meas tran t_po1 when v(xs.npg)=0.5 fall=1
meas tran t_po2 when v(xs.nng)=0.5 fall=1
meas tran t_ac1 when v(xs.ag)=0.5 rise=1
meas tran t_ac2 when agb=-0.5 fall=1
meas tran t_po3 when v(xs.npg)=0.5 fall=2
meas tran t_po4 when v(xs.nng)=0.5 fall=2
meas tran t_ac3 when v(xs.ag)=0.5 rise=2
meas tran t_ac4 when agb=-0.5 fall=2
* energize end: A opens, BP's switches close
meas tran t_ao1 when v(xs.ag)=0.5 fall=1
meas tran t_ao2 when agb=-0.5 rise=1
meas tran t_bn when v(xs.npg)=0.5 rise=1
meas tran t_bp when ppg=-0.5 fall=1
* end of B: PMOS opens, the park closes on LX_N
meas tran t_bpo when ppg=-0.5 rise=1
meas tran t_pk when v(xs.nng)=0.5 rise=1
* flip end: A opens into the park
meas tran t_ao3 when v(xs.ag)=0.5 fall=2
meas tran t_ao4 when agb=-0.5 rise=2
meas tran t_pk1 when v(xs.npg)=0.5 rise=2
meas tran t_pk2 when v(xs.nng)=0.5 rise=2
* delays from the sequencer's A edges
meas tran t_in_r when v(a)=$&vh rise=1
meas tran t_in_f when v(a)=$&vh fall=1
let a_on_gap_ns = 1e9 * (0.5 * (t_ac1 + t_ac2 - abs(t_ac1 - t_ac2)) - 0.5 * (t_po1 + t_po2 + abs(t_po1 - t_po2)))
let g2 = 1e9 * (0.5 * (t_ac3 + t_ac4 - abs(t_ac3 - t_ac4)) - 0.5 * (t_po3 + t_po4 + abs(t_po3 - t_po4)))
let a_on_gap_ns = 0.5 * (a_on_gap_ns + g2 - abs(a_on_gap_ns - g2))
let ao1 = 0.5 * (t_ao1 + t_ao2 + abs(t_ao1 - t_ao2))
let a_b_gap_ns = (t_bn - ao1) * 1e9
let a_pb_gap_ns = (t_bp - ao1) * 1e9
let ao3 = 0.5 * (t_ao3 + t_ao4 + abs(t_ao3 - t_ao4))
let pk = 0.5 * (t_pk1 + t_pk2 + abs(t_pk1 - t_pk2))
let park_gap_ns = (pk - ao3) * 1e9
let pmos_park_gap_ns = (t_pk - t_bpo) * 1e9
let d_on = (0.5 * (t_ac1 + t_ac2 + abs(t_ac1 - t_ac2)) - t_in_r) * 1e9
let d_off = (ao1 - t_in_f) * 1e9
let ls_delay_ns = 0.5 * (d_on + d_off + abs(d_on - d_off))
echo "a_on_gap_ns = $&a_on_gap_ns"
echo "a_b_gap_ns = $&a_b_gap_ns"
echo "a_pb_gap_ns = $&a_pb_gap_ns"
echo "park_gap_ns = $&park_gap_ns"
echo "pmos_park_gap_ns = $&pmos_park_gap_ns"
echo "ls_delay_ns = $&ls_delay_ns"
.endc
.end
