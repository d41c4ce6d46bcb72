# Whole circuit: 'timestep too small' at the slow comparators' decisions

**Seen:** bench system, tt, every setting tried: 'timestep too small' at 9.77 to 9.78 ms, the
first half period with DCDC_EN, where V_PT (still building, no transfer before a quarter
period) passes V_S = 2.5 V. With a debug build of the kit's PSP (a print of any terminal
voltage above 8 V) the iterates of the failing step ran away first in the V_DDA selector
(maxsel): its NAND latch, its set inverter and the buffers that drive the two 1000 um
switches went to tens to hundreds of volts, and the rest of the circuit followed within
the same step. The same debug build printed such runaways, each recovered, at every PKDET and
VMTH decision and at every flip.

**Cause:** a comparator that moves at nA drives a squaring stage of high gain. While that
stage is in its transition, its linearized gain is in the hundreds (a 1 um / 0.45 um NMOS
against a 0.3 um / 10 um PMOS on ~20 fF: ~50 uS against ~0.1 uS), and a 1 us time step,
which is all that the quiet build-up asks for, gives Newton's first iterate an error that
the stage multiplies to tens of volts. The kit's PSP has no voltage limiting, and a step
that fails does not come back: the step falls to 1.25e-18 s and the run stops. The latch
made it worse: it regenerates in nanoseconds, inside one step.

**Tried, each at tt from the start from rest, one run a setting (outside signoff):**

| change | result |
|---|---|
| maxsel with a slower NAND latch (0.3 um / 8 um, 1 pF a side) and direct gating | stop at 9.773 ms, the same crossing |
| maxsel without stacks: cross-coupled inverters set and reset by single NMOS, 1 pF a side, 100 fF on the comparator outputs, ~20 fF on the squaring inverters and stack nodes, switch-gate edges of ~0.5 us | passed the crossing and the first transfer (9.81 ms), stop at 10.2466 ms at the next hand-over to V_H |
| the same, `.option itl4=100` | the same stop, the same 16,847 points: the iteration limit does not bear on it |
| the same, `.option chgtol=1e-16` (so that the truncation error sees fF nodes) | 2.5 times the points, stop at 9.794 ms |
| the old maxsel, `.option chgtol=1e-16` | stop at 9.772 ms |
| the step guard below on the selector's SN and RN only, old maxsel | stop at 7.845 ms, PKDET's decision at flip 2 |
| the step guard on SN and RN only, new maxsel | passed both, stop at 10.831 ms, VMTH's decision (the third transfer) |
| the step guard on every slow comparator, old maxsel | stop at 9.774 ms, the selector's crossing |
| the step guard on every slow comparator, new maxsel | seven flips and seventeen transfers, stop at 29.597 ms as V_H came back up to VS after a transfer |
| the same with the bench's start (every node at 0, C_S charged by a pulse) | stop at 21.342 ms, the half-time generator's decision in half period 5 |
| the same at ff_cold | stop at 10.397 ms; the debug build put the first runaway in the selector's reset inverter (RNB), whose input RN was then outside its window (0.95 to 1.55 V) |
| RN and SN windows widened to 0.3 to 2.1 V, ff_cold | passed 10.4 ms |
| the first table at ss_cold, ss_hot, ff_hot (the bench's start) | all six cycles, 46.61 ms |
| the present table (coarse windows alone on the slow nodes, 20 ns fine windows on the first inverters after them), tt | past 25 ms: six flips, twelve transfers, and the generator's decision where the first table stopped |
| the present table, ff_cold | stop at 18.091 ms as V_H came back up to VS after a transfer, the same kind of event as at tt with the earlier start |

**Fix:** two parts, both needed; the runs still stop now and then where V_H comes back up to VS
(side B of the selector letting go), so the guard is a mitigation, not yet a cure.
1. The V_DDA selector turns over slowly (cells/maxsel.sch): the latch described above, with
   both comparators always armed (each holds its input asserted while its condition lasts,
   so the slow latch is always driven all the way) and the V_H switch's gate NAND-ed with
   side B's output, so that a latch still turning over cannot give V_DDA to a V_H that ended
   an energize below VS.
2. The bench holds the step down while a slow comparator decides (tools/step_guard.py,
   benches/system_guard.txt): XSPICE adc_bridges watch the gain stage of each comparator
   (selector set and reset, PKDET's and VMTH's two stages, each ZCD's and the half-time
   generator's last stage), and while one is inside its window (about 0.3 V either side of
   the next stage's threshold) a gated XSPICE ring puts a breakpoint every 100 ns on a node
   of its own; the first inverter after each gets a narrower window with a breakpoint every
   20 ns. No circuit node is loaded, and no event runs while every node is outside its
   windows. The guard starts at 40 us; the power-up has marks of its own. Only one ring runs
   at a time: two out of step put breakpoints nanoseconds apart, and ngspice restarts its
   step small after each (~90 points a microsecond for two 100 ns rings against 10 for one).
   A 20 ns ring costs ~220 points a microsecond, so slow nodes get the 100 ns one alone.
   PT's polarity comparator and the first stages of the ZCD and of the half-time generator
   are not watched: they rest inside any window for long spells.

The selector's own bench (bench maxsel) with the new cell, tt: V_DDA margin -0.052 V at the
transducer's slope and -0.307 V on the 100-times-faster ramp (the old latch: -0.034 V and
-0.090 V), 31 nA; the droop on A's opening edge is unchanged (~0.32 V, gate charge of the flip
switches' PMOS from the decap, pwr-maxsel-latch.md item 5).

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
