# Power-stage benches: 'timestep too small' at logic edges

**Seen:** bench ls, tt, after a change of one driver's size (drv_p's on-side widths), which
does not switch at that instant: 'timestep too small' at 5.1014 us, 1.4 ns into the 5 ns edge
of A's input; the bench had passed before the change, and passed at ss_cold after it. A copy
of the kit's PSP compiled with a print of any terminal voltage above 8 V showed Newton's
iterates in the level shifters' latches and outputs at 10 to 20 V at the time points inside
and just after the input edges.

**Cause:** the kit's PSP, compiled by OpenVAF, has no voltage limiting, and ngspice restarts a
failed time step from the failed iterate; a step that spans a latch's regeneration (a few
hundred ps) can send the iterate past where the model returns numbers, and the run cannot
come back. Where this happens depends on the step history, so any change anywhere moves it.

**Fix:** the benches mark the time after each logic edge: tools/edge_marks.py writes a PWL
source on a node of its own (0 V throughout) whose corners, 0.5 ns apart for 20 ns from each
edge of the stimulus, are breakpoints that hold the step down while the shifters and drivers
switch; the same run then passed at tt (park gap 0.46 ns against 0.46 ns with the debug
build). In the whole-circuit run the sequencer's XSPICE view does the same after each edge of
SP, SN, A, BP and BN (every 0.5 ns for 10 ns, then 12, 16, 24, 32 ns; tools/netlist2xspice.py).
No tolerance was changed.
