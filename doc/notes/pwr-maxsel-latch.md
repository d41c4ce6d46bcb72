# Supply selector: one latch for both switches; the droop on the A-off edge is gate charge

Follows "Supply selector: V_DDA followed V_H down during a flip", item 5.

1. What failed: bench maxsel, tt, with the single common-gate comparator: both selector
   switches half-open for ~0.5 us while V_H and VS were ~60 mV apart (V_DDA 2.2 V, below
   both), and vdda_margin_v -0.155 on the 58 mV/us ramp (the comparator lagged ~3 us when
   V_H fell, its output pulled down by a fixed 5 nA).
   Fix: a NAND latch drives both switch gates, so one is always closed. It is set by side A
   (V_H > VS + ~15 mV) and reset by side B (VS > V_H + ~15 mV), two common-gate comparators
   each armed only in the state it can leave; each trips on a current that grows
   exponentially with its overdrive, so both directions are fast. HOLD raises side B's
   currents ~5x. Static current 26 nA (was 31 nA in the same bench).

2. What failed: bench maxsel, part 3a, tt: the first latch (weak cross-coupled inverters
   overpowered by a set NMOS whose gate rose at nA) stalled half-way, Q at 1.3-1.6 V, because
   the latch's own disarming pulled the set input back down; ~0.9 uA crowbar.
   Fix: OA and OB squared by low-threshold inverters into a full-swing NAND latch.

3. What failed: the two boost legs of side B shared one HOLD switch: with it off, BH leaked
   ~9 nA into OB through the floating common source. Fix: a switch per leg.

4. What failed: bench maxsel, part 1, tt: "timestep too small" at the instant the latch
   flipped (NAND of 0.45 um devices, 10 um gate drivers, ~1 ns edges on the 1000 um
   switches). Fix: latch devices 2 um long, gate drivers 2 um wide (~10 ns edges).
   Also: part 3 of the bench stalled at t = 20 ps when its latches and C_P nodes were
   started with .ic; the operating point now starts it.

5. Open: bench maxsel, part 1, tt, edge 1 (A opens, BP closes): droop still ~0.37 V. It is
   not the selector's logic: within 1-2 ns of A opening, the A driver pulls the flip
   switches' PMOS gates to V_DDA, ~40-65 pC (the decap alone fell 0.55 V when the V_H switch
   was kept open 10 ns longer; DR-12 budgeted 13.5 pC). Through ~13 ohm from C_P (V_H pair
   and switch in series) or from the 120 pF decap, that is 0.3-0.5 V. A 10 ns later
   give-back of the V_H switch gave 0.32 V instead of 0.37 V and was dropped. Needs a larger
   decap or a slower rise of the A driver's PMOS-gate output (cells decap, ls_buf).
   Also seen: V_H crosses VS only ~70 ns before A opens in this bench, too late even for
   the boosted side B; the latch moves to VS ~0.4 us after the edge, and V_DDA sits at
   V_H (57 mV below VS) meanwhile.

6. What failed: the whole-circuit run, tt: 'timestep too small' where V_H first passed VS,
   at the NAND latch's flip (nanoseconds, inside one 1 us step).
   Fix: a latch that turns over in microseconds (cross-coupled 0.3 um / 8 um inverters, 1 pF
   a side, set and reset by single NMOS), both comparators always armed, and the V_H switch
   gated by side B as well; with the bench's step guard the run passes (system-maxsel-stop.md).
   Cost in bench maxsel, tt: margin -0.052 V at 130 Hz (was -0.034 V) and -0.307 V on the fast
   ramp (was -0.090 V), 31 nA; the droop of item 5 stays (0.356 V).
