# Whole-circuit run: the CPU budget of the architecture does not hold

**Seen:** the architecture (section 6, DR-11) budgets `system` at <= 10 minutes a corner on one
thread: 6 cycles (46 ms), ~2,500 devices, the clock only on request. Measured here:
- the sequencer alone (1,000 PSP transistors): ~75 ms a time point (16 us per device
  evaluation, 4.7 Newton iterations a point; seq-ngspice-convergence.md);
- the power stage's own benches: ~95 s for its pwrstage bench, ~7 minutes for 212 us of the
  maxsel bench with the whole stage switching.

**Estimate for `system`:** ~2,000 devices at ~16 us an evaluation and ~4 iterations is ~0.13 s
a time point. Phase 1 at TMAX 1 us is >= 46,000 points (~1.7 h); each clocked microsecond
needs ~160 points (4 MHz, ~40 points a cycle). With 16 us of blanking after every transfer
and flip (~80 us clocked a half period, ~1 ms in all) that adds ~160,000 points (~6 h).

**Cause:** PSP evaluations, not the node count, set the time; the sequencer's blanking, not
its switching, sets the number of clocked points.

**Fix (planned, not done):** the blanking and the wait for V_DIV made clock-free or shorter
where the review's cases allow; TMAX raised in phase 1 where the trackers' accuracy allows it;
the whole-circuit run split by corner across cores. Until `system` runs at all, its rows stay
pending (signoff/pending).

**Measured (tt, the committed netlist, one thread, outside CI):** the operating point failed
(gmin and source stepping) and the transient operating point took ~5 minutes; the transient
then ran 14.4 us of the reset phase in ~14 minutes (7,533 time points, 77,948 iterations,
about 10 a point) and stopped with 'timestep too small' at node pt_n, while both transducer
terminals were grounded and the clock ran for the reset.

**Measured on the sequencer alone (bench seq_slice, 100 us, 200 ps clock edges, one thread; the
deck as run had the same clock corners written inline, now made by tools/clock_pwl.py;
outside CI):** tt 3,480 s of CPU (48,416 time points, 173,567 iterations, ~72 ms a point, ~96
accepted points a clock period), ss_cold 3,858 s. At that rate the ~240 us of clocking that
`system` needs would cost ~2.3 h for the sequencer alone: the plan's budget for `system` (10
minutes a corner) is out of reach with a transistor-level sequencer and must be revisited.
Supply current of the sequencer in that run: clocked in IDLE 1.81 uA (tt) and 1.39 uA
(ss_cold); clock stopped (leakage) 23.1 nA (tt) and 1.5 nA (ss_cold).
