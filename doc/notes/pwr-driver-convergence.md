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

**Seen again:** `signoff run` in CI, bench ls at ff_hot (after the VDD-good detector's sense
NMOS was resized, which does not switch in this bench): 'timestep too small' 3.5 ns into the
flip's first edge, at the inner node of PT_N's series rppd. With marks every 0.25 ns it
stopped 1.7 ns after SP opened instead.

**Cause:** with SP and SN both open, PT's common mode had no DC path in the bench but junction
leakage (C_P floats between the two terminals), so Newton had almost nothing to hold it by.

**Fix:** the benches give each PT terminal what a board gives it, 5 pF and 100 Mohm to ground
(ls, pwrstage and system); marks every 0.25 ns for 20 ns after each edge. Bench ls then ran at
ff_hot (park gap 0.51 ns).

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
