# Sequencer: short B phases ran to their time-out

**Seen:** in the whole-circuit bench at the stretch point (ss_hot, V_OC 0.4 V, CI run of commit
67a590a, schematic) every B phase ran its 16-clock time-out of 4.000 us, and the net power was
-110 uW.

**Cause:** BOOST armed the ZCD at its third clock, 0.75 us after B closed, from the ZCD's level
as the two-flop synchroniser had seen it on the first clock. A current that reached zero between
about 0.25 and 0.75 us after B closed was read as still flowing, so arm was set and the end of B
left to the edge flop, whose clock (the ZCD's output) was already high and never rose again. B then stayed closed
until the time-out, driving current from V_S back into L. At V_OC 0.4 V and V_S 2.5 V the current
reaches zero about 0.54 us after B closes, and the rest of the 4 us builds roughly 40 mA in the
220 uH, some 150 nJ lost a transfer (an estimate from V_S, L and the time, not a run). The new
directed cases on the RTL of commit a29456f (Icarus) show it: B lasted 4000 ns with zero current
at 0.3, 0.5 and 0.7 us, and 750 ns with zero current at 0.15 us.

**Fix:** BOOST sets arm on its first clock, 0.25 us after B closes. The hit flop is clocked by
the ZCD's output and arm together, so a ZCD that is already high when arm rises sets it at once,
and its output drops bp, bn, zenp and zenn without a clock as before. Hit is then passed through
two flops (hit_m, hit_s) that end BOOST two to three clocks later, in place of the ZCD's own
synchroniser (zc_m, zc_s), so the count stays at 28 flops. Hit is reset by state bit 3, which is
low in ENERGIZE and BOOST alone. A reset released by arm itself would end one gate (the a21oi
that forms the gated clock) ahead of the clock edge it releases, while sg13g2_dfrbpq_1 asks for
0.12 ns of recovery with the fastest edges in the typical Liberty (more with slower ones).

Arming on the first clock relies on the ZCD's output being low 0.25 us after its enable. In bench
zcd (schematic, commit 977105a), which enables the P side with LX_P already at -30 mV and the N side
at -3 mV, neither output rose after its enable at tt, ff_hot or ss_cold. The highest value from
the enable on was 6 uV, 10 uV and 6 uV, and zcp_armed (0.25 to 0.85 us after the enable) read
77 nV, 3.1 uV and 3.4 nV. The outputs next rose at the crossing itself, 11.9 ns after it at tt and
22.4 ns after it at ss_cold (ZCD delay).

With the fix, B opens at the crossing (0.3, 0.5 and 0.7 us) and at the arming clock for a
crossing at 0.15 us or an LX that never goes below 0 (tb/seq_cases.sv, RTL in Icarus, 21 of 21
pass). The XSPICE view agrees with the RTL on the equivalence case file, whose second transfer
has the ZCD already high when arm rises.
