# Bench maxsel: no operating point since the power-on reset latch

**Seen:** bench maxsel at tt (signoff sim, schematic, commit 07829b4): dynamic gmin, true gmin
and source stepping failed, then the transient operating point stopped ('timestep too small',
trouble at PT_P), and no figure came out. The bench had failed the same way at ff_cold before
the power stage gained its power-on reset latch (por_shift), and at ss_cold ngspice's transient
fallback left part 1 near 0 V.

**Cause:** part 1 started from an operating point of the whole powered stage, with C_P,
V_DDA, V_H and V_S set by .ic. Once the stage held the power-on reset latch as well as the
selector's and VDD-good's, Newton found no solution from those values at tt.

**Fix:** the bench starts from rest (uic) with every node at 0 and computes no operating
point. Part 1 charges C_S to V_S with a bench current pulse (10 uF x V_S in 5 us), VDD rises
in 50 ns at 6 us, and C_P takes its 62.1 nC (2.7 V) from 7.25 to 8.0 us, after VDD-good has
released SN at every corner (at most 1.2 us). PT_P and PT_N carry 5 pF and 100 Mohm each to
ground, as in benches ls and pwrstage. Every logic edge of part 1 comes 19 us later than
before (A first closes at 20 us), and the time-step marks and measurement windows moved with
them. Parts 2 and 3 raise V_S in 1 us. In part 3 a series source cancels each sine's value at
t = 0 until 2 us and ramps to 0 by 3 us, so both PT nodes come up after V_S and follow their
sines from 3 us on. No tolerance, limit or window length was changed.

**Results:** the table below gives every figure of the bench from `signoff sim` on the
schematic (this branch, commit 54bf31e). No log holds a gmin, source stepping or transient
operating point message, and no run stopped. The rows ask for vdda_margin_stage_v of at least
-0.1 V and vdda_droop_v of at most 0.1 V.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vdda_droop_v | 0.121 | 0.125 | 0.123 | 0.120 | 0.120 |
| vdda_margin_v | -0.307 | -0.308 | -0.307 | -0.307 | -0.304 |
| vdda_margin_slow_v | -0.046 | -0.046 | -0.047 | -0.046 | -0.046 |
| vdda_margin_stage_v | -0.253 | -0.250 | -0.252 | -0.252 | -0.249 |
| maxsel_current_na | 1772 | 2230 | 1177 | 2396 | 995 |

**Findings on the present selector:** both rows miss at every corner, as they did before.
With the power-up start the figures moved for reasons in the selector, not in the bench:

1. V_DDA of part 1 stays on V_S (2.500 V) from C_P's charge to A's first edge, 12 us with
   PT_P 0.2 V above V_S. The selector does not take V_H after power-up while HOLD is low, so
   vdda_margin_stage_v now has its minimum at A's first edge (20.01 us), where V_DDA is 0.25 V
   under PT_P. The former start set V_DDA and V_H to 2.7 V.
2. With V_DDA on V_S (C_S behind the selector's switch) the largest droop is 0.12 V at tt, on
   A's opening at the end of the flip, against 0.356 V at tt with the former start (commit
   a29456f), when V_DDA rode on V_H.
3. Selector (b) of part 3 stays on V_S as well, with PT_N ~46 mV above it at 20 us, so
   vdda_margin_slow_v has its minimum at the start of its window.
4. Selector (a) of part 3 draws ~4 uA from 3 us until PT_P comes within ~20 mV of V_S (about
   37 us at tt), then 31 to 33 nA. This comes from a run at tt of an earlier version of the
   deck (PT and V_S raised together, part 1's edges 10 us earlier) with the waveforms printed
   every 2 us. The committed deck gives the same average (1.77 against 1.78 uA), so
   maxsel_current_na, averaged over 20 to 60 us, reads ~1.8 uA at tt against 31.3 nA with
   the former start.
