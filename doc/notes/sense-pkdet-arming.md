# Peak detector: PEAK fired on a flat or falling V_H

**Seen in:** the first whole-circuit runs at tt. PEAK rose whenever the lock released while
V_H was nearly flat or falling: 12 flips in 0.38 ms after reset, and false peaks after flips
and transfers whenever V_H sagged.

**Cause.** At the release CT sat at V_H (shifted), so the tracker's decision rested on the
sign of a near-zero OTA current, set by noise and by the follower's settling. Any V_H that
did not rise after the release read as a peak turning down. After a transfer the lock had
not even reached V_H (see sense-pkdet-lock-follow.md), so CT stood above it and PEAK rose
at once.

**Fix.** An arming step. When TRK falls, ACT (taken from RSB_H, so after both reset devices
are open) drives a 5 x 5 um MIM (C_K, 38 fF) onto CT, which lifts CT by VDD x C_K / C_CT.
ZD then stays low and PEAK high until V_H has risen past the step. PEAK's fall arms the
sequencer, and its next rise is the peak. A V_H that stays flat or falls never lifts ZD,
so PEAK has no falling edge. The step is a ratio of two MIMs times VDD, so it follows no
resistor or threshold. The tracker's offset still cancels, because the same amplifier sets
CT in the lock and decides afterwards.

The step measured on CT is 19.1 mV at tt, 17.5 (ss_cold), 16.8 (ss_hot), 21.4 (ff_cold)
and 20.4 mV (ff_hot). The follower's gain is 0.84 to 0.85, so the static margin on V_H is
20 to 25 mV (single-copy runs of pkdet at each corner, schematic). Most of the spread is
VDD (1.08 V at ss, 1.32 V at ff). Charge injection of the opening reset switch takes about
2 mV. The bench's arm_margin_mv also holds the few mV that V_H rises while ZD swings up.

**Check.** Bench pkdet, schematic, five corners: arm_margin_mv 26.2 to 35.2 mV, trip_mv 0.59
to 2.07 mV, and no falling edge of PEAK while TRK is low with V_H flat (2.5 mV of ripple),
falling after a peak, or decaying after reset. TRK's own rise still pulls a high PEAK low.
The sequencer must arm only on a fall of PEAK while TRK is low.
