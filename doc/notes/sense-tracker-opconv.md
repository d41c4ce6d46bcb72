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
from a guessed DC point (0.5 nA charging): 89 deg at tt; it is not in the judged bench yet.
