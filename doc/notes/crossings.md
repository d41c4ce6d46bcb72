# Corner crossings: each block's shortest bench outside CI

## 1. Crossings

The five corners pair slow MOS with the low supply and the passives' worst case, fast MOS with
the high supply and the passives' best case, and hold V_S at 2.5 V. The crossings below are the
cases of the specified ranges (VDD 1.08 to 1.32 V, -20 to 70 C, V_S 1.5 to 3.0 V) that those
pairings leave out. The resistors, MIM capacitors and HBTs take the same corner, and the diodes
follow the MOS.

| crossing | MOS | res, cap, hbt | VDD (V) | temperature (C) | V_S (V) |
|---|---|---|---|---|---|
| X1, slow and cold, passives against MOS | ss | bcs | 1.08 | -20 | 2.5 |
| X2, fast and hot at low supply, passives against MOS | ff | wcs | 1.08 | 70 | 2.5 |
| X3, slow and hot at high supply, passives against MOS | ss | bcs | 1.32 | 70 | 2.5 |
| X4, low storage voltage | tt | typ | 1.2 | 27 | 1.5 |
| X5, high storage voltage | tt | typ | 1.2 | 27 | 3.0 |

Every figure here comes from the schematic, on commit 0ded89f, outside CI. Each deck is the one
that `signoff sim signoff/himmel_flip.toml BENCH --corner tt` writes, with the header's model
sections, `.temp` and the parameters vdd and vs changed by hand, run by `ngspice -b` on one
thread. Each log's title and analysis temperature were checked against its crossing. The
column tt is the unchanged deck on the same commit.

Only the benches pkdet, ls, pwrstage and maxsel read vs, so only they were run at X4 and X5.
The others set their high-voltage nodes in the deck (tg's V_DDA at 2.7 V, the tracker's at
3.4 V, powerup's V_S at 3.0 V), and X4 or X5 would repeat their tt run. Bench htgen was run
at X1 to X3 over the row's 30 mismatch samples (seeds 1 to 30, the decks of
`signoff sim ... htgen --corner tt` with the corner changed) and once with the nominal models.

## 2. Results

The tables below give each row's figure at each crossing, the worst value where a bench prints
several. A figure in bold misses its row's limit.

Half-time generator (bench htgen):

| run | figure | limit | tt | X1 | X2 | X3 |
|---|---|---|---|---|---|---|
| nominal models | duty_pct | 44 to 56 % | 49.25 | 47.19 | 49.34 | 49.22 |
| 30 mismatch samples, least | duty_pct | 44 to 56 % | 47.89 | **45.43, sample 15 stopped** | 48.13 | 48.05 |
| 30 mismatch samples, greatest | duty_pct | 44 to 56 % | 50.78 | 49.73 | 50.84 | 50.66 |

At X1, sample 15 stopped with 'timestep too small' on node vdd at 38.16 ms, so the row
duty_cycle_mismatch fails there although the other 29 samples stay inside its limits.

Voltage tracker (bench tracker):

| row | figure | limit | tt | X1 | X2 | X3 |
|---|---|---|---|---|---|---|
| tracker_stability | phase_margin_deg | >= 45 deg | 77.99 | 78.22 | 77.74 | 76.30 |
| tracker_tracking_state | charging_drop_v | >= 0.2 V | 0.531 | 0.666 | 0.398 | 0.506 |

Peak detector (bench pkdet):

| row | figure | limit | tt | X1 | X2 | X3 | X4 | X5 |
|---|---|---|---|---|---|---|---|---|
| pkdet_trip | trip_mv | <= 3 mV | 1.559 | 1.843 | 1.243 | 1.734 | 1.559 | 1.559 |
| pkdet_arm_margin | arm_margin_mv | 15 to 50 mV | 28.82 | 26.03 | 27.16 | 31.24 | 28.82 | 28.82 |
| pkdet_no_arm_flat | peak_falls_flat | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pkdet_no_arm_falling | peak_falls_falling | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The bench's V_DDA is the higher of V_H and vs, and V_H stays above 3.0 V, so X4 and X5 repeat tt.

Level shifters and drivers (bench ls):

| row | figure | limit | tt | X1 | X2 | X3 | X4 | X5 |
|---|---|---|---|---|---|---|---|---|
| park_gap | park_gap_ns | 0.1 to 1.5 ns | 0.52 | 0.52 | 0.52 | 0.66 | **2.06** | 0.35 |
| pmos_park_gap | pmos_park_gap_ns | 1 to 5 ns | 2.22 | 2.16 | 2.29 | 2.73 | **6.80** | 1.61 |
| a_b_gap | a_b_gap_ns | 1 to 5 ns | 2.92 | 2.84 | 2.99 | 3.62 | **7.88** | 2.30 |
| a_pb_gap | a_pb_gap_ns | 1 to 5 ns | 3.18 | 3.08 | 3.27 | 3.94 | **8.36** | 2.53 |

Power-up (bench powerup):

| row | figure | limit | tt | X1 | X2 | X3 |
|---|---|---|---|---|---|---|
| powerup_a_open | ag_max_v | <= 0.5 V | 1.5e-8 | 4.8e-4 | 1.3e-8 | 1.3e-8 |
| powerup_pmos_open | pgb_min_v | >= -0.5 V | -6.8e-7 | -2.9e-3 | -5.1e-7 | -1.0e-6 |

At X1 the operating point converged only by ngspice's transient fallback, as at ss_cold
(vdd_at_por_v 0.500 V, ics_max_ma 3.22), so the X1 figures start from that state.

Power stage (bench pwrstage):

| row | figure | limit | tt | X1 | X2 | X3 | X4 | X5 |
|---|---|---|---|---|---|---|---|---|
| stage_flip_efficiency | flip_eff | >= 0.70 | 0.7345 | 0.7470 | 0.7195 | 0.7195 | **0.5824** | 0.7501 |
| stage_transfer_efficiency | transfer_eff_pct | >= 85 % | 89.99 | 90.88 | 89.07 | 89.57 | **45.09** | 86.13 |

At X1 the printed t_zero (the inductor's zero current in the transfer) failed to measure. It
feeds no row.

Divider (bench vdiv):

| row | figure | limit | tt | X1 | X2 | X3 |
|---|---|---|---|---|---|---|
| vdiv_flatness | vdiv_flat_pct | <= 12 % | 1.95 | 2.14 | 1.78 | 2.10 |
| vdiv_settling | vdiv_settle_us | <= 16 us | 0.993 | 0.992 | 0.993 | 0.990 |

Transfer threshold (bench vmth):

| row | figure | limit | tt | X1 | X2 | X3 |
|---|---|---|---|---|---|---|
| vmth_threshold | vmth_offset_mv | -4 to 4 mV | 0.699 | 0.270 | 0.776 | 0.917 |
| vmth_hysteresis | vmth_hyst_mv | 0 to 4 mV | 0.436 | 0.269 | **-0.116** | 0.487 |

PN comparator (bench pncmp):

| row | figure | limit | tt | X1 | X2 | X3 |
|---|---|---|---|---|---|---|
| pncmp_decision | pncmp_decision_us | <= 2 us | 0.989 | 0.971 | 0.971 | 1.050 |

Zero-current detectors (bench zcd):

| row | figure | limit | tt | X1 | X2 | X3 |
|---|---|---|---|---|---|---|
| zcd_delay | zcd_delay_ns | -60 to 30 ns | 11.90 | 22.40 | 7.69 | -3.48 |
| zcd_offset | zcd_offset_mv | -1.65 to 1.65 mV | -1.427 | -0.999 | **-1.954** | **-1.912** |
| zcd_armed_low | zcp_armed | <= 0.3 V | 7.7e-8 | 3.4e-9 | 3.2e-6 | 5.6e-8 |

Bias (bench bias):

| row | figure | limit | tt | X1 | X2 | X3 |
|---|---|---|---|---|---|---|
| bias_current_low | ib_min_na | >= 9 nA | 10.12 | 9.78 | 10.18 | 10.35 |
| bias_current_high | ib_max_na | <= 11 nA | 10.83 | 10.57 | 10.85 | **11.02** |

Flip switch and loop (bench tg):

| row | figure | limit | tt | X1 | X2 | X3 |
|---|---|---|---|---|---|---|
| tg_mid_resistance | tg_ron_mid | <= 1.5 ohm | 1.119 | 1.301 | 1.014 | **1.585** |
| flip_loop_mid | loop_r_ohm | 16.0 to 21.8 ohm | 17.24 | **15.76** | 18.83 | 18.12 |
| flip_loop_edge | loop_r_edge_ohm | 16.0 to 21.8 ohm | 17.83 | 16.20 | 19.49 | 18.59 |

The bench tg holds the switch gates and V_DDA at 2.7 V and reads no vdd, so X3 differs from
ss_hot only in rppd.

Selector (bench maxsel) carries no row. It stops before its figures at tt and X4 (the operating
point fails and the transient start stops at PT_P) and at X3 ('timestep too small' at
10.41 us). It ran to the end at X1, X2 and X5, printed here for reference only.

| figure | X1 | X2 | X5 |
|---|---|---|---|
| vdda_droop_v | 0.0003 | 0.348 | 0.179 |
| vdda_margin_v | -0.308 | -0.304 | -5e-7 |
| vdda_margin_slow_v | -0.047 | -0.057 | -4e-7 |
| maxsel_current_na | 838.7 | 36.4 | 29.4 |

The X1 droop of 0.3 mV and current of 839 nA stand far from the other two runs and were not
looked into.

## 3. Misses

Each miss below stands in signoff/pending as a row of its own.

- X1, bench htgen: sample 15 stopped on node vdd, as some mismatch samples at tt did before
  the comparator's first inverter was made a plain inverter (a fast logic edge stalled
  Newton). The edge at 38.16 ms was not looked into at this crossing.
- X4, bench ls: V_DDA followed V_S and was 1.44 to 1.51 V at the switch edges (2.38 to
  2.50 V at tt). The level shifters and drivers run from V_DDA, so every edge after A's input
  came 4 to 10 ns later than at tt and each gap stretched past its limit.
- X4, bench pwrstage: the flip ran with V_DDA down to 1.44 V, the low gate drive of the flip
  switches already listed in pending (flip_drive_low_vs). The transfer figure also carries the
  bench's fixed end of B at 4.085 us, set for V_S 2.5 V. At V_S 1.5 V the inductor's current
  falls more slowly and was still flowing when B opened (zero at 11.95 us). In the circuit the
  ZCD ends B, so 45.09 % likely overstates the stage's loss. C_P also reached only 2.51 V
  before the transfer (2.70 V at tt), and this was not analysed.
- X2 and X3, bench zcd: the comparator trips early most at 70 C, as at ss_hot and ff_hot.
  Its off current rose to 112 nA at X2 (15 nA at tt).
- X2, bench vmth: the held V_m rose 0.60 mV over the 4.3 ms hold (vmth_droop_mv -0.602,
  against -0.011 at tt), so XFER fell at a higher V_DIV than it rose. This is the same fault as
  the ff_hot miss, with leakage onto the hold capacitor at 70 C as the first suspect.
- X3, bench bias: 10.44 nA at 1.0 V and 11.02 nA at 3.6 V. The mirror runs 4.4 % high at slow
  and hot with the high supply, and the output conductance adds the rest.
- X1, bench tg: rppd at its low corner (4.55 ohm a side), the inductor's copper cold and slow
  switches give 15.76 ohm at mid-swing. The edge figure stays in the window at 16.20 ohm.
- X3, bench tg: the switch's NMOS at 1.35 V is weakest slow and hot. The figure equals the
  ss_hot miss already in pending, since the switch alone does not see rppd.

## 4. Not run

The whole circuit at the ends of V_S ran later (section 5). The benches that do not read vs, htgen among them, were not run at X4 and X5, as section 1
gives.

## 5. Whole circuit at the ends of V_S

Bench system's deck with tt's models, run outside CI (schematic, commit 4accfbb, one thread each,
nine runs side by side), measured by himmel_flip/measure.py with the sequencer's energy of bench
seq_energy at tt (924 fJ a clock edge, 31 nA):

| case | net power | flip efficiency | transfer efficiency | duty | flips a half period | V_DDA margin | peak V_PT | CPU |
|---|---|---|---|---|---|---|---|---|
| V_S 3.0 V, V_OC 0.7 V | 9.21 uW | 0.751 | 87.5 % | 48.94 % | 1 in each of 12 | -0.150 V | 2.64 V | 2,041 s |
| V_S 1.5 V, V_OC 0.4 V | 0.88 uW | 0.516 | 71.2 to 71.8 % | 48.95 to 49.11 % | 1 in each of 12 | -0.043 V | 1.22 V | 2,598 s |

At V_S 3.0 V every row that the circuit's own figures judge is met except the V_DDA margin. At
V_S 1.5 V and V_OC 0.4 V the flip switches' gates get about 0.75 V of drive at the flip's
mid-swing, so the flip inverts only half of V_PT (the open item flip_drive_low_vs); net power is
positive but small.
