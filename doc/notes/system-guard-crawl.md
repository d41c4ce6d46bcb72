# Whole circuit: the step guard held the step down for milliseconds

**Seen:** bench system outside signoff, schematic. At ss_cold the deck crawled at ~44 points a
microsecond from 0.23 ms on (1.71 ms in 94,073 points), against one point a microsecond at tt
in the quiet build-up. With the guard's first change in place, a run in which PT's polarity
comparator was watched at all times crawled again for ~1.5 ms after reset.

**Cause:** two nodes rested inside their windows. The windows were in volts, drawn for
VDD = 1.2 V (0.10 to 1.10 V on the VDD-domain inverters): at VDD = 1.08 V a node resting at
its high rail sits inside one (the half-time generator's n3 for 90 % of the quiet build-up),
so the 100 ns ring never stopped. PT's comparator's output and first inverter rest near
0.57 V, mid-rail, while PT is under ~0.5 V after reset (PN is undefined with both terminals
low, by design, sense-pncmp-keeper.md).

**Fix:** a window's levels are fractions of the supply of the stage that its node drives
(0.03*vdd to 0.97*vdd, or fractions of vs in the V_DDA domain), so that no node resting at a
rail is inside one at any corner; a probe may carry gates (NODE>LEVEL, NODE<LEVEL), and PT's
comparator is watched only while SP and SN are both open (tools/step_guard.py,
benches/system_guard.txt). The quiet build-up then runs at one point a microsecond at every
corner (doc/notes/system-cpu.md).
