# VDD-good detector: OK never rose at ss_cold with V_S at 3.0 V

**Seen:** bench powerup, ss_cold (VDD 1.08 V, V_S and V_DDA 3.0 V): OK stayed low to the end
of the run (16 us, and in a 30 us copy of the deck), so the drivers would have stayed in
their safe state for good; at tt, ss_hot, ff_cold and ff_hot OK rose at VDD 1.13 to 1.17 V of
the ramp.

**Cause:** the sense NMOS (0.5 um / 10 um) against the ~30 nA load put the threshold at 0.80 V
at tt and V_DDA 2.5 V, but at ss -20 C it rises with V_DDA to ~0.95 V at 3.0 V and 1.00 V at
3.6 V (DC sweeps of the cell alone); at VDD 1.08 V the sense node then sat just under the
load's pull-up, near the next inverter's threshold, and OK's weak pull-up could not lift it.

**Fix:** a stronger sense NMOS, 1 um / 4 um: threshold 0.63 V at tt and V_DDA 2.5 V, 0.47 to
0.80 V over the five corners and V_DDA 1.5 to 3.6 V (DC sweeps), at least 0.28 V under VDD's
least. The level shifters are held in their reset states until OK, and the sequencer is in
reset until RST_N, so nothing asks a shifter to flip at the lower VDD.

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
