# Sequencer energy: meas integ overstated the clock's charge

**Seen:** bench seq_energy gave the host clock's charge into CLK as 37.3 fJ an edge at
ss_hot against 4.7 to 8.0 fJ at the other corners. The current into CLK, written out at ss_hot,
showed the same edge at every period (about 20 uA for 0.25 ns, 4.35 fC by the trapezoidal rule).
`meas tran ... integ i(vm_clk)` over one such edge gave 11.9 fC.

**Cause:** ngspice's `meas ... integ` uses Simpson's 3/8 or 1/3 rule wherever two or three
successive time steps are equal, and the trapezoidal rule elsewhere. Around the PWL clock's
corners the steps come in equal runs, and Simpson's rules through a 0.2 ns spike sampled at
a few points overshoot. Over the whole run the errors happened to cancel (78.5 fC for 18 edges
both ways), but not over a window.

**Fix:** the deck integrates with the vector function `integ()`, which is a trapezoid, and
reads the running charge at the window's ends with `meas ... find ... at=`. The charge from
VDD, an integral of the same kind, is taken the same way.
