# Polarity comparator: PN stuck low

**Seen in:** benches/pncmp.sp at tt (first cut): PN never rose at any common mode.

**Cause.** A "keeper" meant to define the comparison node when both terminals are grounded,
an HV PMOS 0.3/20 um with its gate on ground, is above threshold at V_SG = 1.2 V and sources
~130 nA, against the 10 nA that pulls the node down.

**Fix.** Keeper removed. With both terminals at ground PN is undefined; the sequencer reads
PN only after a flip, when PT_P + PT_N = V_m. Decision in 0.7 to 0.93 us at 0.3 V difference
at common modes 0.45, 1.35 and 3.15 V (tt).
