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

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
