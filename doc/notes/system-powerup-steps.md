# Whole circuit: 'timestep too small' while VDD rises, at ss_cold

**Seen:** bench system, ss_cold (diagnostic run of the deck outside signoff, tt had passed the
same phase): 'timestep too small' at 5.17 us, VDD at 0.55 V of its ramp; the previous step
was 0.41 us long. With the debug build of PSP (a print of any terminal voltage above 8 V) the
iterates ran away first in PKDET's and VMTH's trackers and comparator and in two of the
sequencer's port cells, between 3.4 us and 6.2 us (VDD 0.37 to 0.67 V).

**Cause:** as VDD passes its devices' thresholds, each block leaves its unpowered state in a
fast transition of its own, triggered by nothing but the slow ramp, so the time step there
is the ramp's (hundreds of ns) and spans the transition; the kit's PSP has no voltage
limiting and ngspice restarts a failed step from the failed iterate.

**Fix:** the bench holds the step down over the ramp: a PWL source on a node of its own
(tools/edge_marks.py, build/bench/powerup_marks.inc) has a corner every 20 ns from 2 us to
12 us. A first try with corners every 10 ns over 0 to 15 us passed the first 30 us at
ss_cold in 7,301 time points (2 min 42 s), against 768 points at tt without marks.


## The start at ff_cold

**Seen:** bench system, ff_cold, in CI and outside it: 'timestep too small' at the initial
time point. The debug build of PSP printed runaways at the first step (t = 0.5 ns) in the
selector, the drivers, PKDET's tracker and comparator, VMTH and the half-time generator.

**Cause:** the start set C_S and V_DDA to 2.5 V at t = 0 with every other node at 0, so every
node of the V_DDA domain had to jump within the first step.

**Fix:** every node starts at 0 and a bench current pulse charges C_S to V_S in 20 us (0.1 us
edges); V_DDA follows through the selector, and VDD rises from 22 us to 32 us, with the marks
every 20 ns from 0 to 34 us. A first try charged C_S in 5 us: ff_cold then passed its start
(200 us run), but the faster V_DDA ramp coupled PT up to 97 mV before V_DDA could close SP
and SN, too close to the 0.1 V of pt_reset.

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
