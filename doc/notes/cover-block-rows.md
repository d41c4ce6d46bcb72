# Block benches: own rows and their figures at the five corners

## 1. Rows

The benches zcd, vdiv, tg, pwrstage, vmth, pncmp and bias each carry own rows in
signoff/himmel_flip.toml, so `signoff run` judges them at every corner. Each limit follows
from what the circuit needs, as the table below gives it.

| row | figure | limit | reason |
|---|---|---|---|
| zcd_delay | zcd.zcd_delay_ns | -60 to 30 ns | B opens within 60 ns of zero current; the level shifter and driver take up to 20 ns |
| zcd_offset | zcd.zcd_offset_mv | -1.65 to 1.65 mV | LX moves 27.5 mV/us in a B phase, so 1.65 mV is 60 ns |
| zcd_armed_low | zcd.zcp_armed | <= 0.3 V | ZCP stays under the low input level of the hit flop while armed |
| vdiv_flatness | vdiv.vdiv_flat_pct | <= 12 % | 12 % of a transfer's 32.5 mV step on V_DIV is the 4 mV that VMTH's threshold may move |
| vdiv_settling | vdiv.vdiv_settle_us | <= 16 us | V_DIV settles to 0.5 mV before XFER is read, 64 clocks of 4 MHz after B |
| tg_mid_resistance | tg.tg_ron_mid | <= 1.5 ohm | the switch's share of the flip loop at mid-swing, so that rppd sets the loop |
| flip_loop_mid | tg.loop_r_ohm | 16.0 to 21.8 ohm | flip efficiency 0.70 to 0.775 by the damped formula (C_P 23 nF, L 220 uH) |
| flip_loop_edge | tg.loop_r_edge_ohm | 16.0 to 21.8 ohm | the same loop with the switches at 0.3 and 2.4 V |
| stage_flip_efficiency | pwrstage.flip_eff | >= 0.70 | the limit of the whole circuit's flip_efficiency |
| stage_transfer_efficiency | pwrstage.transfer_eff_pct | >= 85 % | the limit of the whole circuit's transfer_efficiency |
| vmth_threshold | vmth.vmth_offset_mv | -4 to 4 mV | the transfer threshold moves at most 4 mV on V_DIV (32 mV on V_PT) |
| vmth_hysteresis | vmth.vmth_hyst_mv | 0 to 4 mV | positive, so XFER does not chatter, and within the same 4 mV |
| pncmp_decision | pncmp.pncmp_decision_us | <= 2 us | PN is sampled 3 us after A opens at the end of a flip |
| bias_current_low, bias_current_high | bias.ib_min_na, bias.ib_max_na | 9 to 11 nA | every block is sized and benched at 10 nA |

Three figures are printed for these rows. The tg bench prints loop_r_edge_ohm, the loop with
one switch at 0.3 V and the other at 2.4 V: while C_P floats, PT_P + PT_N stays at V_m, so the
two switches meet the ends of the swing together. The pncmp bench prints pncmp_decision_us, the
slowest of its four decisions at the 1.35 and 3.15 V common modes. The 0.45 V common mode lies
under the comparator's range (the higher terminal at 0.9 V or more) and is printed only. The
bias bench prints ib_min_na and ib_max_na over its six outputs at 0.2, 1.0, 3.3 and 3.6 V.

## 2. Results

Every figure below comes from `signoff sim signoff/himmel_flip.toml BENCH --corner CORNER` on
commit c4aee7e, from the schematic. A figure in bold misses its row.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| zcd_delay_ns | 11.90 | 22.40 | 9.30 | 16.85 | -5.70 |
| zcd_offset_mv | -1.427 | -0.999 | **-1.684** | -1.079 | **-2.108** |
| zcp_armed (V) | 77 n | 3.4 n | 54 n | 127 n | 3.1 u |
| vdiv_flat_pct | 1.95 | 1.78 | 1.78 | 2.14 | 2.10 |
| vdiv_settle_us | 0.993 | 0.995 | 0.993 | 0.992 | 0.990 |
| tg_ron_lo (ohm) | 0.355 | 0.317 | 0.445 | 0.275 | 0.383 |
| tg_ron_mid (ohm) | 1.119 | 1.301 | **1.585** | 0.782 | 1.014 |
| tg_ron_hi (ohm) | 2.477 | 2.722 | 3.193 | 1.930 | 2.305 |
| loop_r_ohm | 17.24 | 17.62 | 20.01 | **14.68** | 16.94 |
| loop_r_edge_ohm | 17.83 | 18.06 | 20.48 | **15.32** | 17.60 |
| flip_eff | 0.7345 | 0.7243 | **0.6972** | 0.7704 | 0.7422 |
| transfer_eff_pct | 89.99 | 90.04 | 88.76 | 91.14 | 89.92 |
| vmth_offset_mv | 0.699 | 0.283 | 0.589 | 0.744 | 1.047 |
| vmth_hyst_mv | 0.436 | 0.279 | 0.471 | 0.335 | **-0.182** |
| pncmp_decision_us | 0.930 | 0.901 | 0.932 | 0.939 | 1.014 |
| ib_min_na | 10.12 | 9.78 | 10.12 | 10.06 | 10.41 |
| ib_max_na | 10.83 | 10.57 | 10.78 | 10.87 | **11.09** |

Every other row is met at every corner. Each miss stands in signoff/pending with what is known
of its cause:

- The ZCD trips early at every corner and most at 70 C, where its off current also rises (126 nA
  at ff_hot, 15 nA at tt). The delay row, which carries the same offset on the B phase's ramp,
  is met there.
- The flip switch is weakest at mid-swing slow and hot (1.585 ohm), while the loop stays inside
  its window (20.0 ohm).
- At ff_cold the loop falls under 16.0 ohm, because rppd (4.55 ohm a side), the inductor's
  copper and the switches all fall together. The stage's flip efficiency there is 0.7704.
- At ss_hot the stage's flip efficiency is 0.6972, although its loop (20.0 to 20.5 ohm) gives
  0.72 by the damped formula: the flip loses more than the loop's DC resistance accounts for.
- At ff_hot VMTH's held value rises 0.69 mV during the 4.3 ms hold (vmth_droop_mv -0.686), so
  XFER falls at a higher V_DIV than it rose.
- At ff_hot the bias mirror gives 10.51 nA at 1.0 V and 11.09 nA at 3.6 V.

Other figures of these runs are printed but judged by no row. The bias outputs settle within
1.63 to 2.12 us of VDD reaching 90 % (startup_us). The pncmp decisions at the 0.45 V common
mode take 0.68 to 1.30 us. The LX swing after the flip into the park is 1.2 to 2.4 mV
(pwrstage, lx_ring_v). At ff_cold the pwrstage measure t_zero finds no falling zero of the
inductor current after 3.2 us; no figure rests on it.

## 3. Power-stage bench: a start on a failed operating point

**Seen in:** bench pwrstage at ss_cold. ngspice's gmin and source stepping failed, and its
transient fallback settled in a state with V_S and V_DDA at 1.58 V, the stage shorting the
storage node to ground (0.9 A through the bench's 1 ohm). The run went on from that state and
gave flip_eff 0.676 and transfer_eff_pct 75.3.

**Cause.** The bench started from its operating point with VDD already up. A DC sweep of VDD
at ss_cold keeps V_S at 2.5 V up to 0.72 V, while VDD-good is low; at 0.74 and 0.78 V, where OK
turns over, the sweep's own fallback lands on the same shorted state.

**Fix.** The pwrstage deck starts from VDD = 0, rising in 50 ns, so the operating point is
found with every driver held safe by VDD-good (`alter` of the harness's VDD source). VDD-good
then holds SN closed for up to 1.2 us (ss_hot), so the deck moves the current pulse that
charges C_P to 1.25 to 2.0 us, with the harness's charge (62.1 nC). At tt the figures are
unchanged (flip_eff 0.7345, transfer_eff_pct 89.99), and V_PT before the transfer is 2.70 V at
every corner.

Bench ls includes the same harness and still starts with VDD up. At ss_cold its operating point
takes the same fallback (V_S 1.58 V), and its figures a_b_gap_ns 5.22 and a_pb_gap_ns 5.56 come
from that state. A run of the ls deck outside signoff with the start above gave 2.84 and 3.08 ns
at ss_cold (schematic, signoff sim at commit c4aee7e). Its ls_delay_ns then reads VDD at time 0, so that figure
needs its threshold from VDD's final value.
