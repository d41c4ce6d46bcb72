# Power-up: level shifters flipping while VDD rises stopped the whole-circuit run

**Seen:** bench system, tt, from power-up with the stack of note pwr-vddok-stack.md fixed:
'timestep too small' at 5.4 us, VDD at ~0.54 V. The terminal-voltage prints of the debug
build of PSP started in the BP and BN level shifters' output inverters (Y near 13 to 24 V in
Newton's iterates) and spread to every driver within the same step.

**Cause:** a `uic` start leaves each level shifter's latch with both nodes at 0; it resolves
at random as V_DDA pulls both up. As VDD rises, the VDD-side inverter turns on the shifter's
NMOS and a latch in the wrong state flips. Nothing in the circuit marks that moment, so the
time step there is that of a slow ramp (several ns), and the latch regenerates within one
step; the iterate runs away as at a logic edge without marks.

**Fix:** each latch has two force NMOS (FX pulls X low, FXB pulls XB low) driven by the VDD-good
detector's OKB: while VDD is not good A, BP and BN's shifters are held open and SP and SN's
closed, the states the sequencer's reset asks for, so no latch flips while VDD rises, and the
safe state no longer rests on the drivers alone. System, tt: the first 30 us (power-up and
the reset's start) ran in 1,327 time points; bench powerup, tt: A's gate at most 13 nV and
the output PMOS gates within 1 uV of V_DDA while VDD rose, with every shifter started in its
worst state.

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
