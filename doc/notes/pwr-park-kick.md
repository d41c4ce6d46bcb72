# Power stage: the B phase's ground switch kicked the other LX node below -0.8 V

**Seen:** bench pwrstage, tt, first cut of the park drivers (a B phase's NMOS and the park
closing on the same signal, A sensed open): at the end of the energize LX_N fell to -1.02 V
(min_node limit -0.8 V), 0.5 ns after A opened.

**Cause:** at the end of an energize LX_P sits near V_PT (~2.4 V) and LX_N near 0, with 16 pF
of MIM between them. BP's ground switch (800 um NMOS) closed 0.5 ns after A opened and pulled
LX_P to 0 within a nanosecond, while BP's output PMOS (LX_N to VS) closed ~0.8 ns later; the
MIM carried LX_P's fall onto LX_N, whose junctions clamped it near -1 V. The park's short gap
(at most 1.5 ns after a flip, so the leftover current finds a path) had been given to the B
phase's NMOS too, since the park term of its request is also true at that edge.

**Fix:** the ground switch's request splits into a park term, which excludes its own B phase
(PK = !((A + BO + BX) . OK)) and waits for AOFF, and a B term, which waits for AOFFD, AOFF
delayed ~1.5 ns in drv_a; the output PMOS waits for AOFFD as well. Both B switches now close
together ~3 ns after A opens (bench ls, tt: 2.90 and 3.16 ns), after the inductor's current
has begun to swing both nodes; the park after a flip still closes 0.48 ns after A opens.
Bench pwrstage, tt: LX_N's least -0.39 V, transfer 89.97 %, flip 0.7345.

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
