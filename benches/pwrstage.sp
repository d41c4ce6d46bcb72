pwrstage bench: one energize plus BP transfer into VS, then one flip of C_P through the stage
* One stage with its transducer capacitor (23 nF), inductor and storage node. (Two copies in
* one deck, one for each test, stop with 'timestep too small' at the first switching edge,
* while each copy alone runs; so the two tests run one after the other.)
* Inductor: 220 uH with 4.9 ohm series at 27 C, +0.39 %/K (Q = 20 near 71 kHz).
* Storage node: C_S 10 uF with 20 mohm ESR beside a 2.5 V source through 1 ohm; the energy into
*   it is read at the stage's VS pin (VAM).
* Transfer: V_PT = 2.7 V, SP closed; A closes at 2.1 us for 1.0 us, on its falling edge BP
*   closes; BP's input falls at 4.085 us, at the inductor's zero current (set from the bench).
*   transfer_eff_pct = energy into the storage node / energy out of C_P * 100.
* Flip: from the V_PT left by the transfer (~2.44 V, not 2.7 V): SP opens at 5.0 us, A closes
*   at 5.1 us for 7.0 us. flip_eff = |V_PT after| / |V_PT before|. When A opens, the current
*   left in L (il_flip_end) circulates in the LX park; lx_ring_v is the largest |LX_P| or
*   |LX_N| from 1 us after A opens to the end (16 us).
* Logic from kit buffers fed by PWL sources with 5 ns edges; the bias block's 10 nA sink on IB.
.include ../spice/pwrstage.spice
* time-step marks, 0.25 ns apart for 20 ns from each logic edge (a source on a node of its own)
.include ../build/bench/stage_marks.inc
.include stage_harness.inc
.control
set num_threads=1
save pp pn vs vdda lp ln i(l1) i(vam)
* Start from VDD = 0, rising in 50 ns. With VDD up the operating point failed at ss_cold,
* and ngspice's transient fallback settled in a state with V_S shorted to ground through the
* stage (V_S and V_DDA at 1.58 V, 0.9 A from the source). VDD-good holds SN closed for up to
* 1.2 us (ss_hot), so C_P takes the harness's 62.1 nC after that, from 1.25 to 2.0 us.
let vdd_v = @vdds[dc]
alter @vdds[pwl] = [ 0 0 50n $&vdd_v ]
alter @ipt[pwl] = [ 0 0 1.25u 0 1.3u 88.71m 1.95u 88.71m 2.0u 0 ]
tran 2n 16u 0 2n
let vpt = v(pp) - v(pn)
* transfer
meas tran v2_before find vpt at=2.05u
meas tran v2_after find vpt at=3.6u
meas tran il_peak max i(l1) from=2u to=4u
meas tran t_zero when i(l1)=0 fall=1 td=3.2u
let p_cs = v(vs) * i(vam)
meas tran e_cs integ p_cs from=3u to=4.9u
let e_cp = 0.5 * 23n * (v2_before^2 - v2_after^2)
let transfer_eff_pct = e_cs / e_cp * 100
* flip
meas tran vpt_before find vpt at=5.05u
meas tran vpt_after find vpt at=12.6u
let flip_eff = abs(vpt_after) / abs(vpt_before)
meas tran il_flip_end find i(l1) at=12.1u
* review figures
meas tran vdda_min min v(vdda) from=2u to=13u
meas tran lx_max max v(ln) from=2u to=13u
meas tran lxp_max max v(lp) from=2u to=13u
meas tran lx_min min v(lp) from=2u to=13u
meas tran lxn_min min v(ln) from=2u to=13u
meas tran pt_min min v(pn) from=2u to=13u
meas tran lxp_ring max v(lp) from=13.1u to=16u
meas tran lxp_ringm min v(lp) from=13.1u to=16u
meas tran lxn_ring max v(ln) from=13.1u to=16u
meas tran lxn_ringm min v(ln) from=13.1u to=16u
let r1 = 0.5 * (abs(lxp_ring) + abs(lxp_ringm) + abs(abs(lxp_ring) - abs(lxp_ringm)))
let r2 = 0.5 * (abs(lxn_ring) + abs(lxn_ringm) + abs(abs(lxn_ring) - abs(lxn_ringm)))
let lx_ring_v = 0.5 * (r1 + r2 + abs(r1 - r2))
echo "lx_ring_v = $&lx_ring_v"
print transfer_eff_pct flip_eff e_cp e_cs
.endc
.end
