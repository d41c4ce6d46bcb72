# Whole circuit: stops at the corners that move with every change

**Seen:** the deck of bench `system` run to its end (46.61 ms, six cycles) at the five corners
and the stretch point, outside signoff (one thread each, six to nine runs side by side on
eight cores, `benches/system.py` with each corner's header). With the step guard's windows
following the corner's supplies, tt, ss_cold and the stretch point ran to the end with each
table at TMAX 1 us, trtol 50 and 100 ns breakpoints; the other corners stopped with 'timestep too small', each
time somewhere else, and a change anywhere (a guard window, TMAX, trtol) moved every stop:

| configuration (TMAX 1 us, trtol 50 unless named) | ran to the end | stopped |
|---|---|---|
| guard windows as fractions of vdd and vs, PT's comparator not yet watched (a working state before commit 745b94b) | tt, ss_cold, stretch | ss_hot 11.713 ms (PT's polarity comparator deciding in a flip, steps up to 0.2 us); ff_hot 13.641 ms (VMTH's comparator output turning over, steps of 10 to 40 ns); ff_cold 25.688 ms (a ZCD's last stage leaving its rail at 5 V/us, steps of 25 to 50 ns) |
| output stages watched from 3 % off their rails, PT's comparator watched while A is closed (commit 8290fab) | tt, ss_cold, stretch | ss_hot 21.37 ms (VMTH's tracker moving after a transfer, steps of ~0.85 us with every guarded node outside its window); ff_cold 10.937 ms (VMTH's comparator turning over, steps of 2 to 17 ns); ff_hot 17.58 ms (PKDET's comparator's second stage falling at 5 V/us) |
| the same, TMAX 2 us | ff_hot (146,000 points) | tt 34.77 ms, near a flip |
| the same, trtol 7 | tt, ss_hot, stretch | ff_cold 11.69 ms ('trouble with node xdut.ref2'); ss_cold 30.93 ms; ff_hot 36.71 ms ('trouble with node xdut.xpk.xtr.trkb') |
| the same, itl4 500, ff_cold | | 9.80 ms |
| PT's comparator watched while SP and SN are both open (commit 44a6c9c) | tt, ss_cold, ff_cold, stretch | ff_hot 21.430 ms (half period 6, near its first transfer); ss_hot 45.334 ms (half period 12, among its transfers) |
| the same, TMAX 2 us, tt | | 13.746 ms (half period 4, among its transfers) |
| commit 44a6c9c's table with 20 ns steps on PKDET's and VMTH's second stages over 0.25 to 1.2 VDD and 0.25 to 0.97 VDD (against the ff_hot stop below) | | ff_hot 1.005 ms (PT's comparator after reset: its first inverter creeping from 0.02 to 0.59 V and its second leaving VDD in 1 us steps, the guard gated off while SP or SN is closed); ff_cold 9.803 ms; the other four stopped by hand at 11 ms |
| the same, and PT's comparator's second inverter watched (coarse, 0.10 to 0.90 VDD, not gated) | | ff_hot 1.005 ms again, at the same time point: that inverter was still above its window at the last accepted point; the others stopped by hand at 11 to 13 ms |
| commit 44a6c9c's table, the guard's coarse breakpoints every 50 ns instead of 100 ns | ss_hot, stretch | tt 46.308 ms and ff_hot 46.290 ms (both at the last flip); ss_cold 21.789 ms; ff_cold 29.030 ms |

In every stop the step fell from nanoseconds to ~1e-18 s within one event; 'cause
unrecorded' (no node named) in most of them. The stops are repeatable: the CI run of commit
67a590a stopped at the same times at ss_hot and ff_hot, after the same numbers of points, as
the runs outside it. Reruns of those two with every node kept (dot-card `.tran` streamed to a
raw file) showed, over the last accepted points:
- ff_hot, 21.430 ms: PKDET's comparator deciding. Its first stage (a) rose into its window and
  set 100 ns steps; its second stage (b) fell from 1.25 V to 0.72 V in one of them (~5 V/us,
  outside its window 0.33 to 0.99 V until that step), the inverter after it (q) just left its
  rail, and the next step failed.
- ss_hot, 45.334 ms: the end of a B phase. The steps had grown to 79 and 158 ns with every
  guarded node outside its windows (VMTH's first stage at 1.0 V, above its window), while the
  N-side ZCD's first stage (not watched) rose 43 mV a step towards the turn-over of its last
  stage and the selector's hold nodes fell to 0; the next step failed.

Both are the same shape: the guard sees a stage once it is moving, and the step that carries
it from its rail into its window is a long one.

**Cause (as far as found):** read in ngspice's source (the transient loop, Newton's
iteration and the OSDI load): after a Newton failure the step is cut by eight and Newton starts
again from the failed step's last iterate, and the OSDI models (the kit's PSP among them)
evaluate at that iterate as it is, with no prediction from past time points and no limiting of
their own. A debug build of PSP showed such iterates at tens to hundreds of volts on the
selector's latch, PKDET's and VMTH's comparators and the port cells
(system-maxsel-stop.md, system-powerup-steps.md); once one is not pulled back, every retry
fails. Which decision meets such a failure depends on the whole history of steps, so any
change moves the stops: the step guard makes a failure less likely at the decisions it sees,
but does not remove it. The fast corners meet it most (higher gain in each comparator's last
stages at the same nA bias).

**Fix:** not found yet. The guard, the windows that follow the supplies, and the gates that keep
it quiet while a node rests mid-rail (PT's comparator) are kept: with them tt, ss_cold and the
stretch point run to the end at ~1 point a microsecond in the quiet build-up, and with commit
44a6c9c's table ff_cold too. Raising itl4 and tightening trtol did not help, TMAX 2 us gave a
stop at tt, and coarse breakpoints every 50 ns traded the stops at ss_hot and ff_hot for four
others, so the guard stays at 100 ns; 20 ns steps on PKDET's and VMTH's second stages, against
the ff_hot stop, gave a stop at 1.005 ms at ff_hot in PT's comparator instead, so they were
taken back too. Each stop read so far has the same shape (a stage carried from its rail into
its window by one long step), so watching each node's driver earlier, where that driver does
not rest inside a window, is the next thing to try; PT's comparator, whose output and first
inverter rest mid-rail for ~1.5 ms after reset (PN is undefined with both terminals low, by
design, sense-pncmp-keeper.md), needs a defined output there first. Not tried yet: capacitance
in the cells on the comparators' nA nodes (a design change that slows each decision and must
be judged in the block benches; an experiment with bench capacitors of 100 fF on eleven such
nodes met a new stop in the level shifters during power-up at ff_cold). The corners that stop
stand in signoff/pending with the stop and the best figures.

Every run in this note is of the schematic (no block is drawn yet).

## Later runs (this design's sequencer and PKDET changes)

Each stop below was streamed to a raw file from shortly before it (`.tran` as a dot card with a
start time, every node kept) and read at its last accepted points. All runs are of the
schematic, outside CI, one thread each, six to nine runs side by side.

| tree | stop | what moved |
|---|---|---|
| commit 44a6c9c's table with the polarity comparator's MLK and B armed from its first clock | none at ss_hot (1,242 s of CPU) and ff_hot (1,572 s): both ran six cycles | |
| the same with PKDET's arming held over transfers (first version of the DR-24 fix) | ff_cold 9.803 ms | after the first energize V_H fell 0.26 V under V_S and the selector turned over to V_S (its reset inverter falling from 2.65 to 0.89 V over 1.4 us, steps of 5 to 48 ns) while PKDET's ZD fell; the circuit itself flipped after its first transfer in that version (sense-pkdet-once.md) |
| PKDET's step turned over at transfers, arming after every lock (commit 4accfbb) | ff_cold 1.707 ms | PKDET's arming after the release: ZD swinging up at ~80 mV/us under 1 us steps carried the comparator's first stage from 0.09 to 0.50 V and its second from 2.5 to 1.1 V in one step; the guard now watches ZD (0.2 to 0.9 of V_S) |
| with ZD watched (commit 1ea92e0) | stretch point 13.634 ms | 2 us after a B phase the steps had grown to 0.8 us while VMTH's and PKDET's trackers settled after the energize (VMTH's ZD falling 57 mV a step); the guard now holds the step to 100 ns while TRK is high |
| with the step held to 100 ns while TRK is high (commit 7d0ea68) | ff_cold 10.303 ms | the selector turning over to V_S after the second energize of half period 3 left V_H at 2.405 V, under V_S (2.501 V): its reset inverter RN falling ~0.3 V a step and G1 rising, at steps of 7 to 40 ns; the same event as the 9.803 ms stop above. The steps were short, so the guard cannot help there: the selector's turnover after an energize (design review DR-28) is where the fix belongs |
