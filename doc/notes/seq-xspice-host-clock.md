# Host clock as events: d_osc drifts with the analog step

**Seen:** a host clock made from d_osc (4 MHz, 250 ns analog steps, its control input a
constant source) had its 40th rising edge at 10.067 us instead of 9.812 us, and its edges
were not on the 250 ns grid. The sequencer's XSPICE view and its RTL then disagreed by one
clock after the first reset.

**Cause:** d_osc integrates its frequency over the analog time steps, so its phase depends on
how large those steps are. The analog part of the whole-circuit run takes steps of up to 1 us
in quiet build-up, which would move the clock by a large fraction of a period.

**Fix:** benches/host_clock.inc builds the oscillator from a latch and an inverter of 124.998 ns
delay in a loop, which runs on events alone (period 250.000 ns, 40th edge at 9812.6 ns). The
loop's latch is opaque until the first edge; an open loop of gates at the operating point
made ngspice stop with "Too many iteration passes". d_dlatch also adds its own rise and fall
delays (1 ns by default), so those are set to 1 ps.
