# htgen: ngspice "timestep too small" at fast edges, mismatch samples only

**Seen:** bench `htgen`, tt with mismatch (`--samples 6`). 1 or 2 of 6 runs stopped with
"Timestep too small ... trouble with node vdd". Each stop fell on a fast logic edge: SYN's
fall, or HALF's rise. Runs without mismatch passed at all five corners. The same thing happened
once at ff_hot, where the rise of HALF was the fastest.

**Causes and fixes** (item 1 was tried alone on the failing decks and removed the stall; items 2 and 3 are bench realism that came with it):
1. The comparator's first inverter was current-starved (pull-up ~1.2 nA) and had a weak PMOS
   feedback from the next stage to snap it high. That fF node with nA drive and regeneration
   stalled Newton. First, the 0.3/2 um feedback PMOS made ff_hot stall. Shortened to 0.4 um, it
   still stalled some mismatch samples at HALF's rise. Fix: a plain hv inverter. O2 falls in a
   few us once the comparator trips, so the crossbar current costs only ~0.1 nA on average. The
   starving saved nothing.
2. The bench's 1-ohm supply node with no decoupling. Fix: 100 nF of bench decoupling on VDD (as
   in `system`). The sequencer-side kit buffers now sit on their own rail: VDD through 1 ohm with
   100 nF.
3. The bench also gained wire-load estimates (20 fF) on the sequencer lines.

After the fixes, 12 of 12 samples at tt ran (`--samples 12`).

**Also:** ngspice stepped over whole periods of a PULSE source for SYN under TMAX 10 us (SYN4,
SYN5 and SYN10 never appeared in the saved waveform). SYN is now a PWL with every pulse written
out.
