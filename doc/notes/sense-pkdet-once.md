# Peak detector: a transfer's lock disarmed it

**Seen in:** a whole-circuit run at tt with EW 0 (schematic, before this fix): energize steps
back to back from DCDC_EN's first rise at 9.8 ms, each B ending at its arming clock, and V_PT
up to 3.95 V by 10.4 ms, past the 3.3 V rating.

**Cause.** Every rise of TRK cleared the sequencer's `armed`, and every fall of TRK lifted the
tracker's CT by the arming step again (KICK was tied to ACT). After each transfer PEAK had to
see V_H rise by 20 to 25 mV once more before it could count. At EW 0 an energize takes only
~17 mV off V_PT, so V_H never rose that far between transfers: no flip, no SYN, and DCDC_EN
stayed high. At any EW the climb after the last transfer of a half period lies anywhere from 0
to one energize step (0.26 V at EW 3), so some operating points skip their flip.

**Fix.** The detector is armed once a half period. `armed` is now cleared only by `disarm`, a
flop set on the way to a flip and in reset and cleared when the following BLANK ends; a
transfer arms it too (its lock pulls PEAK low, and only V_H rising past V_m starts one).
The sequencer's new output KEEP (the flop `xfer_seen`, high from the first transfer to SYNC)
holds the tracker's KICK up through pkdet's OR gate (KICK = ACT or KEEP), so after a
transfer's lock the tracker takes up V_H with no new step and PEAK rises at the peak. The
first release of a half period still takes the step. While TRK is high CT is tied to V_H, so
an edge of KICK during a lock moves nothing.

**Check.** Directed cases (tb/seq_cases.sv, RTL in Icarus): three transfers at EW 0 after the
arming and one flip at the crest; a crest 100 ns after a transfer's lock flips. Bench pkdet,
schematic, copy B (a transfer at 0.2 ms, then V_H rising 78 mV to its peak, KEEP high from the
lock): PEAK's first rise after the lock is at the peak, trip_mv 1.56 mV at tt, 1.97 mV at
ss_cold and 0.92 mV at ff_hot (before the fix it needed a second arming, 32.2, 28.9 and
35.2 mV of rise).
Copy C keeps KEEP low (a lock that is not a transfer's) and still shows no PEAK fall on a flat
V_H. The whole circuit at EW 0 has not been run with this fix.
