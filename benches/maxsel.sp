maxsel bench: droop of V_DDA on each driver edge, and V_DDA margin over transducer ramps
* Part 1 (droop): the whole stage (five drivers with their real switches, maxsel, decap) runs
*   an energize (A 1 us, from 20 us), a BP transfer (1.04 us), then SP opens and a 7 us flip
*   runs, then SN closes. Droop of an edge = the lower of V_DDA 5 ns before and 300 ns after
*   the edge, minus the lowest V_DDA within 300 ns after it. vdda_droop_v is the largest.
*   vdda_margin_stage_v = min from A's first closing (20 us) on of V_DDA - max(PT_P, PT_N, VS)
*   (vdda1, pp1, pn1, vs1).
* Part 2 (margin): a second maxsel with decap and a 50 nA load on V_DDA, HOLD low; PT_P
*   rises 0 -> 2.9 V and falls, then PT_N does the same, at 58 mV/us (100x the transducer's
*   fastest slope at V_OC 0.7 V), crossing VS = {vs} both ways. Each PT node carries C_P
*   (23 nF) to ground, behind 100 ohm.
*   vdda_margin_v = min over time of V_DDA - max(PT_P, PT_N, VS).
* Part 3 (margin at the real slope): two more maxsel, each with decap and 50 nA load, HOLD
*   low; V_PT is a 2.7 V peak, 130 Hz sine near VS: (a) PT_P from 2.45 V rising (0.93 mV/us
*   at the crossing), (b) PT_N from 2.56 V falling (0.75 mV/us), each behind 100 ohm with C_P
*   (23 nF) to ground. vdda_margin_slow_v = the lower of the two minima of
*   V_DDA - max(PT_P, PT_N, VS) from 20 us on.
*   maxsel_current_na: what maxsel (a) draws from PT and VS, less the load, averaged over
*   20-60 us, with VS chosen and V_DDA still (side B asserted until V_H comes within 15 mV).
* The run starts from rest (uic) with every node at 0, never from an operating point: with the
* power-on reset latch in the stage the operating point failed at tt (at PT_P), it failed at
* ff_cold before, and at ss_cold ngspice's transient fallback left part 1 near 0 V.
.include ../spice/pwrstage.spice
* time-step marks, 0.25 ns apart for 20 ns from each logic edge of part 1 (a source on a node of
* its own): without them ngspice stopped at A's first edge (doc/notes/pwr-driver-convergence.md)
.include ../build/bench/maxsel_marks.inc
* ---------- part 1
* C_S charged to {vs} by a bench current pulse (10 uF x {vs} in 5 us), then VDD rises in 50 ns
* at 6 us; VDD-good holds SN closed for up to 1.2 us, so C_P takes its 62.1 nC (2.7 V) from
* 7.25 to 8.0 us, with PT_N held by SP, 12 us ahead of A's first edge
* (doc/notes/pwr-maxsel-bench-start.md)
VDDS vdds 0 PWL(0 0 6u 0 6.05u {vdd})
CP1 pp1 pn1 23n
IPT1 pn1 pp1 PWL(0 0 7.25u 0 7.3u 88.71m 7.95u 88.71m 8.0u 0)
* the transducer's terminals to ground: pad, package and board (5 pF, 100 Mohm)
CPP1 pp1 0 5p
CPN1 pn1 0 5p
RPP1 pp1 0 100meg
RPN1 pn1 0 100meg
L1 lp1 li1 220u
RL1 li1 ln1 4.9 tc1=0.0039
CS1 vs1 cs1e 10u
RCS1 cs1e 0 20m
ICS1 0 vs1 PWL(0 0 0.1u {2*vs} 5u {2*vs} 5.1u 0)
IB1 ib1 0 10n
VSP1 sp1i 0 PWL(0 {vdd} 22.2u {vdd} 22.205u 0)
VSN1 sn1i 0 PWL(0 0 29.4u 0 29.405u {vdd})
VA1 a1i 0 PWL(0 0 20u 0 20.005u {vdd} 21u {vdd} 21.005u 0 22.3u 0 22.305u {vdd} 29.3u {vdd} 29.305u 0)
VB1 b1i 0 PWL(0 0 21u 0 21.005u {vdd} 22.04u {vdd} 22.045u 0)
XBS1 sp1 sp1i vdds 0 sg13g2_buf_2
XBN1 sn1 sn1i vdds 0 sg13g2_buf_2
XBA1 a1 a1i vdds 0 sg13g2_buf_2
XBB1 bp1 b1i vdds 0 sg13g2_buf_2
XS1 pp1 pn1 lp1 ln1 vs1 vh1 vdda1 vdds 0 sp1 sn1 a1 bp1 0 ib1 por1 pwrstage
CPOR1 por1 0 25f
* ---------- part 2
VPP pp2 0 PWL(0 0 12u 0 62u 2.9 112u 0 200u 0)
VPN pn2 0 PWL(0 0 112u 0 162u 2.9 212u 0)
RPP pp2 pp2r 100
RPN pn2 pn2r 100
* C_P as the selector sees it: from the high terminal to ground (the other one is grounded by
* SP or SN); without it a 1 ns, 30 mV dip from the selector's switching edge showed in V_H
CP2A pp2r 0 23n
CP2B pn2r 0 23n
* VS rises in 1 us and V_DDA follows it through the selector before the ramps start
VVS2 vs2 0 PWL(0 0 1u {vs})
IB2 ib2 0 10n
XM2 pp2r pn2r vs2 0 vh2 vdda2 0 ib2 maxsel
XDC2 vdda2 0 decap
RLD2 vdda2 0 50meg
* ---------- part 3
* VS rises in 1 us; each PT node follows its sine from 3 us on, through a series source that
* cancels the sine's value at t = 0 (2.4498 V, 2.5600 V) until 2 us and ramps to 0 by 3 us
VP3A pp3x 0 SIN(0 2.7 130 0 0 65.14)
VO3A pp3a pp3x PWL(0 -2.4498 2u -2.4498 3u 0)
RP3A pp3a pp3ar 100
CP3A pp3ar 0 23n
VS3A vs3a 0 PWL(0 0 1u {vs})
IB3A ib3a 0 10n
VM3A pp3ar pp3am 0
XM3A pp3am 0 vs3a 0 vh3a vdda3a 0 ib3a maxsel
XDC3A vdda3a 0 decap
RLD3A vdda3a 0 50meg
VP3B pn3x 0 SIN(0 2.7 130 0 0 108.53)
VO3B pn3b pn3x PWL(0 -2.5600 2u -2.5600 3u 0)
RP3B pn3b pn3br 100
CP3B pn3br 0 23n
VS3B vs3b 0 PWL(0 0 1u {vs})
IB3B ib3b 0 10n
VM3B pn3br pn3bm 0
XM3B 0 pn3bm vs3b 0 vh3b vdda3b 0 ib3b maxsel
XDC3B vdda3b 0 decap
RLD3B vdda3b 0 50meg
.control
set num_threads=1
save vdda1 pp1 pn1 vs1 vdda2 pp2r pn2r vs2 vh2 vs3a vs3b vdda3a vdda3b pp3ar pn3br i(VM3A) i(VS3A)
tran 2n 212u 0 5n uic
let edges = vector(7)
let edges[0] = 20.0u
let edges[1] = 21.0u
let edges[2] = 22.04u
let edges[3] = 22.2u
let edges[4] = 22.3u
let edges[5] = 29.3u
let edges[6] = 29.4u
let vdda_droop_v = 0
let k = 0
while k < 7
  let te = edges[k]
  let t0 = te - 5n
  let t1 = te + 300n
  meas tran vb find v(vdda1) at=$&t0
  meas tran va find v(vdda1) at=$&t1
  meas tran vm min v(vdda1) from=$&te to=$&t1
  let ref = 0.5 * (vb + va - abs(vb - va))
  let dr = ref - vm
  echo "edge_$&k at $&te: before $&vb after $&va min $&vm droop $&dr"
  if dr > vdda_droop_v
    let vdda_droop_v = dr
  end
  let k = k + 1
end
let mp1 = 0.5 * (v(pp1) + v(pn1) + abs(v(pp1) - v(pn1)))
let mx1 = 0.5 * (mp1 + v(vs1) + abs(mp1 - v(vs1)))
let mg1 = v(vdda1) - mx1
meas tran vdda_margin_stage_v min mg1 from=20u to=212u
let mpt = 0.5 * (v(pp2r) + v(pn2r) + abs(v(pp2r) - v(pn2r)))
let mx = 0.5 * (mpt + v(vs2) + abs(mpt - v(vs2)))
let mg = v(vdda2) - mx
meas tran vdda_margin_v min mg from=5u to=212u
meas tran vh_err max v(pp2r) from=5u to=112u
let mga = v(vdda3a) - 0.5 * (v(pp3ar) + v(vs3a) + abs(v(pp3ar) - v(vs3a)))
let mgb = v(vdda3b) - 0.5 * (v(pn3br) + v(vs3b) + abs(v(pn3br) - v(vs3b)))
meas tran marg_a min mga from=20u to=212u
meas tran marg_b min mgb from=20u to=212u
let vdda_margin_slow_v = marg_a
if marg_b < marg_a
  let vdda_margin_slow_v = marg_b
end
let ia = i(VM3A) - i(VS3A) - v(vdda3a) / 50meg
meas tran cur_a avg ia from=20u to=60u
let maxsel_current_na = 1e9 * cur_a
print vdda_droop_v vdda_margin_stage_v vdda_margin_v vdda_margin_slow_v maxsel_current_na
.endc
.end
