# Supply selector: V_DDA sat on V_H below V_S after an energize

Status: attempt 1 at the fix, not taken into the design. The selector below kept V_DDA on V_S
after each hold, but both rows of bench maxsel part 1 still missed at every corner that ran,
and the bench's operating point failed at one more corner than with the present cell. The
design keeps the cell of commit a29456f; bench maxsel's figure vdda_margin_stage_v and its two
rows (vdda_margin_stage, vdda_droop) were kept.

## 1. What failed

The whole-circuit row vdda_margin (V_DDA - max(PT_P, PT_N, VS), at least -0.1 V) read -0.12 to
-0.49 V at every corner, each time at A's opening edge after an energize that ended with V_H
under V_S. Bench maxsel part 1 shows the same at tt (commit a29456f, schematic): V_DDA stays
between 2.08 and 2.44 V from A's opening (2.0 us) to the flip's closing (3.3 us) with V_S at
2.5 V. The same run gave vdda_droop_v 0.356 V, vdda_margin_v -0.307 V, vdda_margin_slow_v
-0.052 V and 31.3 nA.

## 2. Cause

At HOLD's release the latch still chose V_H: V_H had passed V_S only ~0.15 us before, 55 mV
under it, and side B (nA currents, 100 fF on OB) had not asserted. G1 closed the V_H switch
again, and the latch turned over to V_S only at ~3.4 us. Side A was stale as well. OA was
still at 2.47 V when HOLD fell, because the boosted sink moves 100 fF by only ~0.2 V/us, so SN
still reported V_H above V_S.

## 3. Attempt 1

The change to cells/maxsel.sch had three parts:

1. HOLD clears side A's output (the HOLD leg now switches OA to ground through 1 um / 4 um
   instead of adding a biased sink), so SN is fresh when HOLD falls.
2. A node SEEN is cleared with HN (HOLD and HD2) and set only while HOLD and SN are low. It
   replaces HN in the V_H switch's gate (G1B, G1D), so the V_H switch closes after a hold only
   once side A has asserted again. SEEN and SEENB carry 1 pF each with 0.3 um / 8 um
   inverters and a 0.3 um / 10 um keeper, so they move as slowly as the latch. SEEN's
   capacitor goes to V_DDA, so that it powers up high.
3. A fast path pulls G2 down while SEEN is low, HN is high and SN is high (NMOS stack 2 um /
   0.45 um, 2 um / 0.45 um, 0.5 um / 4 um). Its complement (three 2 um / 0.45 um PMOS) feeds
   G2C.

Two cuts were dropped. With SEEN set by the stale SN (no clearing of OA), SEEN was set at once
and nothing changed (V_DDA min 2.08 V at the flip's closing edge, tt). With a 2 um / 0.45 um
device in place of the 0.5 um / 4 um one, the VS switch closed before side A asserted at V_S
1.5 V, and the decap was dumped into V_S (margin -0.566 V for 0.17 us, part 1 alone, tt).

## 4. Results

Bench maxsel on the schematic gave the figures below ("before" is the cell of commit a29456f,
at ss_hot in the deck of commit 6d84ce4; "after" is attempt 1). The V_S 1.5 V row is the tt deck of
a signoff sim run folder, run by hand with vs overridden at its end. Runs
whose operating point failed are left out (section 5).

| run | droop | margin, stage | margin, fast ramp | margin, 130 Hz | current |
|---|---|---|---|---|---|
| before, tt, V_S 2.5 V | 0.356 V | not printed | -0.307 V | -0.052 V | 31.3 nA |
| before, ss_hot, V_S 2.5 V | 0.263 V | -0.392 V | -0.307 V | -0.055 V | 31.2 nA |
| after, tt, V_S 2.5 V | 0.384 V | -0.383 V | -0.307 V | -0.052 V | 31.3 nA |
| after, ff_hot, V_S 2.5 V | 0.396 V | -0.396 V | -0.304 V | -0.057 V | 36.1 nA |
| after, tt, V_S 1.5 V | 0.367 V | -0.272 V | -0.665 V | -0.000 V | 130 nA |

In the waveforms of part 1 (the same deck cut at 14 us, tt, V_S 2.5 V) V_DDA is back on V_S
~0.1 us after HOLD falls and stays there until the flip, where it sat on V_H for ~1.3 us
before. The stage's least margin is now the dip within 5 ns of A's opening (2.117 V at 2.006
us). It comes from the gate charge of the flip switches' PMOS and of the transfer switches
before any selector switch can close (~0.55 V of the 120 pF decap). That dip is not the
selector's to cure: the VS switch would have to be closed before A opens, or the decap must be
larger. At V_S 1.5 V copy (a) of part 3 starts with V_H above V_S, outside the state that the
current window assumes, so its 130 nA is not the idle current. The old cell gave no valid
figure at V_S 1.5 V to compare with (section 5).

## 5. Open

- The bench's operating point. With this cell, gmin and source stepping fail at ss_hot,
  ff_cold and V_S 3.0 V (tt), then the transient fallback stops ('timestep too small' at
  pp1), and no figure is printed. At ss_cold the fallback ran but left part 1 at ~0 V, so
  that run's figures (droop 0.0003 V, 776 nA) are void. The old cell fails too at ff_cold
  (the same stop) and at V_S 3.0 V (a stop at 3.30 us), and at V_S 1.5 V its fallback left
  part 1 at ~0 V. At ss_hot it converged. Nodesets from converged copies, rshunt=1e13,
  gmin-stepping settings and an .ic of part 1's latch and SEEN (ss_hot, ff_cold) were tried,
  and none gave a DC point.
- After a hold with V_H 0.1 to 0.2 V above V_S, side A needs microseconds to assert from a
  cleared OA. V_DDA then stays on V_S meanwhile. After the flip at V_S 1.5 V (V_H 1.654 V) the
  margin was -0.15 V for ~3 us (full deck cut at 14 us, tt).
- The step guard of the whole-circuit run does not watch SEEN.
