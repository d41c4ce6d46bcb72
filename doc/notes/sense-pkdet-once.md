# Peak detector: every transfer needed a new arming margin

**Seen in:** a whole-circuit run at tt with EW 0 (schematic, before this fix): energize steps
back to back from DCDC_EN's first rise at 9.8 ms, each B ending at its arming clock, and V_PT
up to 3.95 V by 10.4 ms, past the 3.3 V rating.

**Cause.** Every release of the lock lifted the tracker's CT by the arming step (KICK was tied
to ACT), and the sequencer counted PEAK only after its fall, so after each transfer V_H had to
rise by 20 to 25 mV again. At EW 0 an energize takes only ~17 mV off V_PT, so V_H never rose
that far between transfers: no flip, no SYN, and DCDC_EN stayed high. At any EW the climb
after the last transfer of a half period lies anywhere from 0 to one energize step (0.26 V at
EW 3), so some operating points skip their flip.

**Fix.** The sequencer's new output KEEP (the flop `xfer_seen`, high from the first transfer of
a half period to SYNC) turns the tracker's step over at each transfer's release, through pkdet's
gate KICK = ACT xor KEEP: CT starts 17 to 21 mV under V_H, the tracker settles upward at once,
and PEAK, which rises at every release, falls as soon as it has (4.8 us after the release and
1.25 mV of V_H rise at tt). The sequencer still counts PEAK only after its fall, so the first
release of a half period keeps its full arming margin. While TRK is high CT is tied to V_H, so an
edge of KICK during a lock moves nothing.

Two versions failed first, both in the whole circuit (schematic, outside CI) while their pkdet
bench passed, because the bench measured from 0.5 us after the release and missed a short PEAK:
- KICK = ACT or KEEP with the arming held over transfers (a flop `disarm` in place of TRK's
  clear): PEAK rose at the release of the first transfer's lock (it rises at every release
  until ZD has swung up) and the held arming made that a flip. ss_hot, ff_hot and the stretch
  point flipped right after their first transfer in every half period (transfer efficiency
  19 %, two flips in some half periods and none in others, net power under 0).
- KICK = ACT xor KEEP with the arming still held: the same flip after the first transfer at the
  stretch point (stopped at 40.9 ms) and at ff_cold (stopped at 18.56 ms).
The bench now measures copy B from the release itself.

**Check.** Directed cases (tb/seq_cases.sv, RTL in Icarus, PKDET modelled as falling 2 us after
a transfer's release): three transfers at EW 0 and one flip at the crest; a crest 3 us after a
transfer's release flips. Bench pkdet, schematic, copy B (a transfer at 0.2 ms, then V_H rising
78 mV to its peak): rearm_rise_mv 1.25 / 3.38 / 1.81 mV and rearm_us 4.8 / 13.1 / 7.0 us at
tt / ss_hot / ff_hot (own row pkdet_rearm, at most 8 mV), trip_mv after it 1.56 / 2.08 / 0.92
mV. The whole circuit at EW 0 with this fix (tt, schematic, outside CI, commit 61cd2c5) held
V_H at 2.50 to 2.54 V, at V_m, until ngspice stopped with 'timestep too small' at 9.995 ms
(ew0_whole_circuit in signoff/pending).
