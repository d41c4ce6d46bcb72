# Polarity comparator: output mid-rail after reset

**Seen in:** whole-circuit runs (schematic, outside CI) and a small deck of the comparator
alone with PT_N grounded and PT_P rising as it does after reset (0 to 0.46 V in 1.5 ms).
With both terminals under ~0.9 V, Q sat anywhere from 0.1 V to VDD for the first 1 to 1.5 ms
after reset (1.13 V at tt at 1 ms, so PN low although PT_P > PT_N) and then turned over in
1 us time steps. At ff_hot one such turn-over stopped ngspice at 1.005 ms ('timestep too
small') with an earlier step-guard table, and with the table of commit 44a6c9c the run stopped
at 21.43 ms at ff_hot and 45.33 ms at ss_hot.

**Cause.** Below the tail's compliance neither mirror carries current, so Q is set only by the
leakages of MQP and MPQ, which are matched by design, and by the PMOS diode MPW settling slowly
at sub-pA. Q drifts wherever those leave it.

**Fix.** MLK, an off LV NMOS (1/0.13 um, gate on VSS) on Q: its leakage outweighs the matched
pair's, so Q rests low (PN high, PT_P's side, the polarity in which the circuit leaves reset)
while both terminals are low. In operation it is a small current against the 10 nA copies: bench
pncmp's decisions at 0.3 V difference moved from 0.93 / 0.86 us to 0.99 / 0.92 us at tt and from
1.01 / 0.96 us to 1.03 / 1.03 us at ff_hot (schematic), well inside the 3 us before PN is read.
At ss_cold the leakage is too small to matter and Q still rests near 0.4 V for ~1.5 ms after
reset; it turns over low there with PT_P.

**Check.** The small deck (PT_P rising from 0, PT_N grounded): Q at 0.1 to 0.3 mV from 0.5 ms
on at tt and ff_hot with MLK, against 1.13 V (tt) without. The whole circuit with MLK and the
sequencer's B arming from its first clock ran all six cycles at ss_hot (1,242 s of CPU) and
ff_hot (1,572 s), outside CI, one run each.
