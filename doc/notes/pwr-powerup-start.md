# Power-up bench: the ss_cold run started from ngspice's transient fallback

**Seen:** bench powerup, ss_cold (signoff sim, schematic, commit 0ded89f): dynamic gmin, true
gmin and source stepping all failed, and ngspice's transient operating point then started the
run with V_S and V_DDA at 1.90 V, C_S still charging through its 1 ohm (about 1.1 A from the
source) and OK high while VDD was 0. The ss_cold figures (vdd_at_por_v 0.500 V, ics_max_ma
3.08 mA against 0.081 mA at tt) came from that state, not from the start the bench describes.
At tt the operating point converged by dynamic gmin stepping.

**Cause:** the bench asked for an operating point with V_S at 3.0 V, every level shifter's
latch held in its wrong state by `.ic` and VDD-good's sense node given by `.nodeset`. With
VDD-good's force NMOS fighting every latch, that point has no easy path from the all-zero
guess at ss_cold. A first trial with `uic` and `.ic` on V_S, C_S, V_DDA and the latch nodes
(every other node at 0) stopped at 2.4 fs ('timestep too small' at PT_P): with V_DDA at 3.0 V
and every gate at 0, the flip switches' PMOS and the output PMOS start closed, and the drivers
cannot settle that within a step.

**Fix:** the bench starts with every node and every source at 0 (`uic`), so no operating
point is asked for. The source behind V_S ramps from 0 to 3.0 V over 5 us and V_S settles
through the storage node's 10 us time constant, with V_DDA following through the selector
and VDD held at 0. At 80 us, bench current pulses into both nodes of each latch (2 mA in,
0.1 mA out, 20 ns) set A, BP and BN's shifters closed and SP and SN's open, and release them
as VDD starts its 10 us ramp. The measurement windows open 50 ns after the release, as they
did 50 ns after the old initial conditions. No run at any corner logs a transient operating
point or gmin or source stepping.

**Results:** the table below gives every figure of bench powerup before the fix (commit
0ded89f, tt and ss_cold) and after it (commit 60d2178, whose deck differs from the present one
in comments only), from `signoff sim` on the schematic. The rows read ag_max_v (at most
0.5 V) and pgb_min_v (at least -0.5 V).

| figure | tt before | ss_cold before | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ics_max_ma | 0.0807 | 3.08 | 0.0807 | 0.0713 | 0.0616 | 0.108 | 0.0907 |
| vdd_at_ok_v | 0.918 | 0.758 | 0.918 | 0.973 | 0.929 | 0.901 | 0.861 |
| vdd_at_por_v | 0.914 | 0.500 | 0.913 | 0.969 | 0.925 | 0.896 | 0.858 |
| ag_max_v | 1.5e-8 | 4.7e-4 | 5.5e-9 | 5.0e-9 | 8.3e-9 | 4.6e-9 | 8.7e-9 |
| pgb_min_v | -6.8e-7 | -2.7e-3 | -4.8e-7 | -5.9e-7 | -8.3e-7 | -3.4e-7 | -4.3e-7 |
| park_min_v | 3.00 | 1.90 | 3.00 | 3.00 | 3.00 | 3.00 | 3.00 |
| pt_max_v | 1.8e-7 | 0.346 | 7.7e-8 | 6.7e-8 | 1.1e-7 | 9.7e-8 | 4.1e-7 |
| ok_pre_max_v | | | 2.21 | 2.20 | 2.28 | 2.12 | 2.20 |

At tt the new start gives the old figures within 1 mV and 0.1 uA. At ss_cold every figure
now comes from V_S and V_DDA at 3.0 V, and both rows are met at all five corners.

**Open:** ok_pre_max_v is new. While V_DDA comes up with VDD at 0, OK rises to 2.1 to 2.3 V
at every corner before it falls back (tt: above half of V_DDA from 7.5 to 19.5 us), so the
force NMOS and the drivers' hold are released for about 12 us of V_DDA's rise. VDD-good's
sense node D is pulled below ground in that interval (-0.50 V at tt, -0.58 V at ss_cold, in
copies of the decks run outside signoff). A copy of the tt deck with a 0 V probe in each of
D's branches showed the 0.3 um / 500 um load
PMOS drawing up to 0.12 uA out of D (7.5 us, V_DDA 1.0 V) as its channel inverts, with the
sense NMOS conducting backwards to hold D near -0.45 V. A's gate stayed low in these runs
because the shifters' inputs were idle with VDD at 0, but nothing held the latches then. No
row reads ok_pre_max_v yet.

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
