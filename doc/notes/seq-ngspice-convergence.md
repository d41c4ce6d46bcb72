# Sequencer on transistors: ngspice stops with "timestep too small"

**Seen:** a 100 us slice of the sequencer alone (the kit's sg13g2 cells as synthesised from
rtl/seq.sv, ~160 cells, 27 sg13g2_dfrbpq_1) at tt, clock through 1 kohm from a 5 ns edge
source, run through `signoff sim` with the project's options (gear, reltol=1e-4). ngspice stops
in the first microseconds: "Timestep too small ... trouble with node clk" (once "bp", a cell
output). The operating point alone takes ~40 s of gmin stepping.

**Narrowed down (each a separate run):**
- One sg13g2_dfrbpq_1 toggling through 1 kohm stops at 2.25 us with the same message; one
  sg13g2_inv_1 through 1 kohm runs 50 us; one flop driven straight from the source runs.
- On the single flop, each of pivrel=0.1, vntol=1e-5, trtol=40, maxord=1, or trap with
  reltol=1e-3 lets it run 20 us; none of them, nor their mixes, nor klu, gmin, rshunt, cshunt,
  itl4, uic with a supply ramp, a 1 pF pin capacitance or a clock buffer, lets the whole
  netlist run.

**Cost, from `rusage all` on a 1 us slice:** 16 us per PSP evaluation, 4.7 Newton iterations a
time point: the 1,000 transistors of the sequencer cost ~75 ms a time point. The architecture's
estimate of 10 minutes for `system` (section 6) assumed far cheaper devices: see
system-cpu.md.

**Cause:** not found yet. **Fix:** open; the whole-circuit rows stay pending until the
sequencer's netlist simulates (signoff/pending).

**In the whole circuit (`signoff run`, bench system, 15 minutes a corner):** tt and ss_hot had
not finished; ff_cold and ff_hot stopped with 'timestep too small' at node pt_n within 1 us
(while reset grounds both transducer terminals); ss_cold and the V_OC = 0.4 V run at ss_hot
lost their operating point ('Transient op failed'). The power stage's own bench met the same
message when two copies of the stage shared one deck (doc/notes/pwr-* and its bench's header).
