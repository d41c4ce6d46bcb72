# Tracker loop bench: no DC point in the upward-tracking state

**Seen in:** benches/tracker.sp at tt (first cut, three copies: PKDET reset, PKDET tracking,
VMTH): gmin and source stepping failed, the transient start left CT near 0 V and the loop
gain had no unity crossing.

**Cause.** In the upward-tracking state C_T is fed only through the charging diode. The bench's
0.5 nA draw on CT gives a DC point, but the solver found it only from a close initial guess
and only with that copy alone; with the other copies in the same deck it never did. A 1 F /
1 GH (or 1 Tohm) break made it worse (the transient start cannot charge 1 F).

**Fix.** The loop is cut with a series test source between CT and the amplifier's FB input
(0 V DC: the closed loop sets the DC point; C_T behind it is 40 times lower in impedance
than the gate ahead). The judged bench holds the reset (follow both ways) state for PKDET
and the tracking state for VMTH: 83 deg each at tt. The upward-tracking state was run alone
from a guessed DC point (0.5 nA charging): 89 deg at tt, outside the judged bench.

**Second fix.** In the full deck the tracking copies still found no DC point at tt, with or
without nodesets taken from a transient; alone, one did only through source stepping. A
transient operating point (optran) failed too, at a bias node. rshunt=1e13
(10 Tohm on every node, 0.3 pA at most against the 0.1 to 1 nA that holds the charging
diode on) gives the DC point at all five corners. The operating point matches a transient
run (CT 2.4339 V against 2.4339 V at tt, 1 nA). The bench now prints phase_margin_deg for
the PKDET lock (boost on), PKDET tracking at 1 nA and at 0.1 nA, and VMTH tracking, and
charging_drop_v (Z - CT, 0.40 to 0.72 V) for the two tracking copies (bench tracker,
schematic, five corners). At 10 pA the margin is still 81 deg (tt, a single run).
