# Comparator: ngspice stopped at the peak detector's decisions

**Seen in:** benches/pkdet.sp with five copies, 'timestep too small' (node vdd, timestep
6e-19) at ss_cold 892.85 us (the trip of copy B), and at other times in other corners.
With `set ngdebug` ngspice reports node vdd as NaN. vdd is simply the first node checked,
so a device had put NaN into the solution. The stops fell on hcmp's transitions (arming and
trip): B rising through the output stage's threshold while A crawled at nA. Which stop
appears depends on TMAX and on the other copies. Copy B alone ran through 19 values of
TMAX with no stop.

**Cause.** Not found to the device. Each stop follows a slow transition of a node that
nA currents drive, which a long time step crosses in one step. The PSP model as compiled
has no voltage limiting, so a wild Newton iterate there gives NaN, and the step never
recovers. Two parts of hcmp made it worse: the hysteresis loop (a mirror switched in by B,
with a floating source node H) regenerated at nA, and the cross-coupled VDD latch snapped
inside one step.

**Fix.** hcmp has no hysteresis loop now, and B reaches VDD logic through two inverters with
HV devices (B at VSUP keeps the PMOS off) rather than the latch. The loop was worth ~0.2 mV
at the tracker's input, and ZD already swings rail to rail. Five-copy bench, six TMAX values
(0.3 to 3 us) at each corner: with the loop, 4 stops in 18 runs (tt, ss_cold, ff_hot);
without it, 3 stops in 30 runs, all at TMAX 2 or 3 us. Swapping the latch for the inverters
alone changed nothing (3 stops in 6 runs either way at ss_cold). Wire loads of 1 fF on every internal node, or a
current-starved B stage, did not help. The bench runs at TMAX 0.5 us, with no stop at the
five corners.

A VDD fed through 10 ohm with no decap also stopped the bench at every corner tried. The
bench feeds VDD as the whole-circuit bench does (1 ohm, 100 nF).
