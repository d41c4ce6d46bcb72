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
turns the tracker's step over at each transfer's release through pkdet's gate KICK = ACT xor
KEEP: CT starts 17 to 21 mV under V_H, so PEAK stays low while V_H climbs, however little, and
rises at the peak. The first release of a half period still takes the step up. While TRK is
high CT is tied to V_H, so an edge of KICK during a lock moves nothing.

A first version held KICK up over the transfers (KICK = ACT or KEEP, no step after a transfer's
lock). Its pkdet bench passed, but in the whole circuit (schematic, outside CI, ss_hot, ff_hot
and the stretch point) PEAK rose as soon as the first transfer's lock released, in every half
period: the lock leaves CT a little above V_H after the energize's drop, and with no step the
tracker read that as V_H turning down. The circuit flipped right after its first transfer
(transfer efficiency 19 %, two flips in some half periods and none in others, net power under 0).
The step down covers that residue.

**Check.** Directed cases (tb/seq_cases.sv, RTL in Icarus): three transfers at EW 0 after the
arming and one flip at the crest; a crest 100 ns after a transfer's lock flips. Bench pkdet,
schematic, copy B (a transfer at 0.2 ms, then V_H rising 78 mV to its peak, KEEP high from the
lock): PEAK's first rise after the lock is at the peak, trip_mv 1.56 mV at tt and 2.08 mV at
ss_hot with the step turned over (1.56, 1.97 and 0.92 mV at tt, ss_cold and ff_hot with the
first version; before the fix the trip after a transfer needed a second arming, 32.2, 28.9
and 35.2 mV of rise at tt, ss_cold and ff_hot).
Copy C keeps KEEP low (a lock that is not a transfer's) and still shows no PEAK fall on a flat
V_H. The whole circuit at EW 0 has not been run with this fix.
