# Zero-crossing detector: the enable switches kicked the shared bias (delay 91 ns, fixed)

**Seen in:** benches/zcd.sp. zcd_delay_ns = 91 at tt and 127 at ss_cold (limit 30), with
offset -1.5 mV and 2.95 uA while on.

**Cause.** The enable switches sat between VDD and the sources of the two 100 um / 1 um
current sources (tail and stage 2). While disabled, those sources floated down to ~0.95 V;
when ZEN rose they jumped to VDD and, through ~870 fF of gate-source capacitance per device,
lifted the shared bias node VBP by ~25 mV. VBP carries ~5 pF of gates on a 10 nA diode
(time constant ~17 us), so for the whole B phase the tail and stage 2 ran at about half
their current, and the comparator lagged its input by ~150 ns (4 mV at 27.5 mV/us). The
first guess (stage 1 too slow because of stage 2's gate load) was wrong: shrinking stage 2
made it slower (133 ns at tt).

**Fix.** Current sources with their sources on VDD and the enable switches at their drains
(cells/zcd_cmp.sch): the switch edge now reaches VBP only through the drain overlap.
benches/zcd.sp: delay 11.9 ns at tt and 22.4 ns at ss_cold; offset -1.43 / -1.00 mV;
2.65 / 1.97 uA a side while enabled.

**Tried and dropped.** A 0.5 uA stage 2 (2 um / 0.5 um NMOS, 50 um source): 2.2 uA and
27.3 ns at tt, but 42.4 ns at ss_cold.

**Still open.** 2.65 uA a side at tt is above the ~2 uA aimed for; part of the delay margin
is the -1.4 mV systematic offset (it trips early by ~50 ns of ramp); mismatch of the
2 um / 0.5 um mirror load (sigma several mV) was not simulated.
