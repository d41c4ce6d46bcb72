# Sequencer on transistors: ngspice stops with "timestep too small"

**Seen:** a 100 us slice of the sequencer alone (the kit's sg13g2 cells as synthesised from
rtl/seq.sv, ~160 cells, 27 sg13g2_dfrbpq_1) at tt, clock through 1 kohm from a source with 5 ns
edges, gear, reltol=1e-4: "Timestep too small ... trouble with node clk" within the first
microseconds. One sg13g2_dfrbpq_1 toggling from the same clock stopped at 2.25 us; one
sg13g2_inv_1 ran 50 us. The options pivrel, vntol, abstol, trtol, maxord, trap, xmu, itl4, gmin,
rshunt, cshunt, klu, and a pin capacitance or clock buffer only moved the stop.

**Cause:**
1. The node in the message says nothing: when the run stops every node is NaN, and ngspice names
   the first one in netlist order (with the flop written first, the same run names x1.net12).
2. The kit's PSP103, compiled by OpenVAF, has no voltage limiting. When one time step of some
   hundreds of ps spans the instant the flops' clock inverters switch, Newton has to resolve a
   latch's regeneration in that step; a trace of the terminal voltages at each iteration (a copy
   of the model's Verilog-A with a $strobe, outside the project) showed 3 V, 120 V, 1e13 V, NaN.
3. ngspice retries from the last iterate with a step 8 times smaller; the compiled models are
   evaluated at that NaN iterate, so every retry fails until the step reaches 1e-20 s.
4. The large step comes from the slow edge: nothing moves in the first half of a 5 ns ramp, so
   the step grows, and the threshold is crossed inside one step. One flop, 20 us, by clock edge:
   5 ns stops at 2.25 us (18.7 iterations a point); 1 ns, 200 ps, 100 ps and 50 ps run (5.9 to
   4.3 iterations a point). With D held, 5 ns edges run.

**Fix, partial:** each flop clock edge fast and written as PWL corners, so that its start and end
are breakpoints (a PULSE source with 200 ps edges still lost one breakpoint and stopped at
7.75 us). Bench seq_slice (tools/clock_pwl.py, a kit and2 as the host's gate) then ran the whole
100 us at tt and ss_cold with reltol=1e-4, and every output was right (reset, PEAK, a 28-clock
flip, B cleared 0.4 to 0.7 ns after the ZCP edge, a 250 ns SYN). Not robust: with reltol=1e-3
it stopped at 34.6 us, 0.4 ns after a falling edge. Still open: the whole-circuit bench's host
clock has 5 ns edges behind 1 kohm, and ZCP and ZCN, which clock the sequencer's `hit` flop, are
analog edges with no breakpoints; extra PWL corners after each edge to hold the step down are
untried.

**In the whole circuit (`signoff run`, bench system, 15 minutes a corner):** tt and ss_hot had
not finished; ff_cold and ff_hot stopped with 'timestep too small' at node pt_n within 1 us
(while reset grounds both transducer terminals and the clock runs); ss_cold and the V_OC = 0.4 V
run at ss_hot lost their operating point ('Transient op failed').

**Since:** the whole-circuit run takes the sequencer as XSPICE gates (build/seq/seq_xspice.spice),
with only its port buffers on transistors, so both open points are left to the transistor
benches, whose clock and inputs are PWL with their corners written. Bench seq_energy runs the
transistor view at all five corners with trtol=50 and reltol=1e-4; with trtol=100 it stopped
at ss_cold 0.9 ns after a clock edge, as the slow edge did.
