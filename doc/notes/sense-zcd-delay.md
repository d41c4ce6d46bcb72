# Zero-crossing detector: 91 ns delay against 30 ns (fixed: see sense-zcd-bias-kick.md)

**Seen in:** benches/zcd.sp at tt: zcd_delay_ns = 91 with LX_P rising 27.5 mV/us, offset
-1.5 mV (it trips early, which already hides ~50 ns of it), 2.9 uA while on.

**Cause.** At 27.5 mV/us the comparator has 0.8 mV of overdrive 30 ns after the crossing; a
two-stage comparator at 1 uA a stage integrates that ramp too slowly (its first output
node, ~25 fF with the stage-2 gate, and the 100 um stage-2 current source's drain, ~40 fF).

**Fix.** The cause was another one, found later: see sense-zcd-bias-kick.md. First candidates, not used: a third gain stage (a current-limited inverter)
and a smaller stage-2 source (shorter L, fewer fingers) so each node moves ~130 MHz per
stage; or a deliberate, corner-tracked offset that anticipates the crossing.
