# Peak detector: 50 nA from V_DDA against 40 nA

**Seen in:** benches/pkdet.sp at tt, pkdet_current_na = 49.9 (first cut), 40.5 at ss_cold
after the first trim.

**Cause.** Three things added up: the bench's 1 Gohm beside the 10 nA bias sink carries
another 3.4 nA at V_DDA = 3.4 V through the reference diode; narrow mirror copies (0.3 to
1 um against the 2 um diode) copy 15 to 30 % high; and the first cut gave the V_H level
shift 10 nA and the hcmp inverter 7 nA.

**Fix.** Tail 0.6/4 um (~4 nA), hcmp's second inverter 2.5 nA, level-shift bias 0.3/4 um
and follower sink half its diode (~1.3 nA): about 36 nA at tt. The follower still slews 20
times faster than V_H can fall.
