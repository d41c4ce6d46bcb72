# Sequencer as XSPICE gates: a glitch left a wrong state

**Seen:** the first run of the equivalence test (tests/test_seq_xspice.py) agreed with the RTL
for the first 91 us, then the XSPICE view left IDLE for ENERGIZE one clock after XFER rose,
before its synchroniser had passed it, and stayed in ENERGIZE for one clock instead of four.
The gate views then had the Liberty's unequal rise and fall delays (for example 155 ps rise
and 50 ps fall for sg13g2_nor4_1).

**Cause:** XSPICE never cancels an output event that is already queued. Eight clock periods
earlier a 47 ps glitch on one input of a nor4 queued a rise 155 ps later, and the end of the
glitch then queued a fall only 50 ps later. The fall came first and the late rise was left as
the final value, so the nor4's output stayed high against its inputs, and the next-state logic
of the state register read it. Every gate view passed the truth-table test, which has no
glitches.

**Fix:** every gate view has equal rise and fall delays (the mean of the Liberty's two), so a
gate's events leave the queue in the order they were made. The flop view's reset delay equals
its clock delay for the same reason. d_dff also adds its own rise and fall delays (1 ns by
default) to the clock delay, so those are set to 1 ps. With this the view and the RTL agree at
every sample of the test.
