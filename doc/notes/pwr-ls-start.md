# Power stage: bench ls started from ngspice's transient fallback at ss_cold

**Seen:** bench ls, ss_cold (signoff sim, schematic, commit 0efb4ec): A open to BP's ground
switch closing 5.221 ns and to BP's output PMOS closing 5.558 ns, over the 5 ns limit of both
rows. The other four corners met them (2.27 to 3.93 ns).

**Cause:** the bench started with VDD up, and its operating point failed at ss_cold (dynamic
gmin, true gmin and source stepping). ngspice then fell back to a transient operating point,
which stopped with C_S still charging from the 2.5 V source through its 1 ohm. V_S and V_DDA
stood at 1.58 V, one time constant (10.2 us) of that charge, with 0.92 A into C_S and 12 uA
into the stage's VS pin. The bench therefore ran with a low V_S. At A's opening edge (3.1 us)
V_S and V_DDA were still at 1.82 V instead of 2.50 V, so the drivers of the B phase, which run
from V_DDA, closed its switches late. The stage itself drew no large current. With V_S at
2.5 V the present V_DDA selector gives the same gaps at ss_cold as the earlier one did (2.838
against 2.837 ns). At the other corners the operating point converged by gmin stepping.

**Fix:** bench ls starts from VDD = 0, as bench pwrstage does. VDD rises in 50 ns, and
VDD-good holds the drivers safe until it is up. C_P takes the same 62.1 nC from 1.25 to 2.0 us,
after VDD-good has risen at every corner (at most 1.2 us, ss_hot). Every logic edge and every
measurement window stays where it was, so the time-step marks are unchanged. ls_delay_ns
takes its threshold from VDD's final value. The operating point with VDD at 0 converges by
gmin stepping at all five corners, with V_S and V_DDA at 2.5 V, and no run uses the fallback.

**Results:** the table below gives every figure of bench ls before the fix (commit 0efb4ec)
and after it (commit a0654c1), from `signoff sim` on the schematic. The limits are 1 to 5 ns for
a_b_gap_ns, a_pb_gap_ns and pmos_park_gap_ns, and 0.1 to 1.5 ns for park_gap_ns.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a_b_gap_ns, before | 2.916 | 5.221 | 3.611 | 2.274 | 2.974 |
| a_b_gap_ns, after | 2.919 | 2.838 | 3.621 | 2.293 | 2.986 |
| a_pb_gap_ns, before | 3.176 | 5.558 | 3.930 | 2.484 | 3.258 |
| a_pb_gap_ns, after | 3.180 | 3.082 | 3.940 | 2.503 | 3.270 |
| park_gap_ns, before | 0.51 | 0.74 | 0.66 | 0.38 | 0.51 |
| park_gap_ns, after | 0.52 | 0.52 | 0.67 | 0.39 | 0.51 |
| pmos_park_gap_ns, before | 2.221 | 4.045 | 2.738 | 1.771 | 2.291 |
| pmos_park_gap_ns, after | 2.221 | 2.173 | 2.737 | 1.772 | 2.290 |
| a_on_gap_ns, before | 1.279 | 2.327 | 1.619 | 1.013 | 1.264 |
| a_on_gap_ns, after | 1.279 | 1.333 | 1.617 | 1.008 | 1.258 |
| ls_delay_ns, before | 3.781 | 7.022 | 4.815 | 2.998 | 3.693 |
| ls_delay_ns, after | 3.793 | 4.132 | 4.859 | 2.987 | 3.682 |

Every row of the bench is now met at all five corners. The slowest corner is ss_hot (3.94 ns
for a_pb_gap_ns). Away from ss_cold the figures moved by at most 0.044 ns, because C_P is now
charged later and the time steps fall differently.
