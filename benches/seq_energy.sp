seq_energy: the sequencer's synthesised cells on transistors, energy per clock edge and leakage
* =============================================================================
* seq_energy.sp   sequencer energy per host clock edge, and its leakage
* =============================================================================
* An edge is a rising edge of CLK, one clock period. The figure is taken over
* 15 periods in which the count runs (RESET after the release, then BLANK),
* as it does through most of the clocked time of a whole run. The clock's
* charge into CLK in the 60 ns after each rising edge is counted at VDD, as
* the host's driver would draw it.
* Leakage is read 1 us after the clock stops, with the sequencer in BLANK.
* The clock's corners are written out by tools/clock_pwl.py (make seq), because
* a slow or unmarked edge lets a step span the flops' regeneration.
*
* Charges are read from integ(), a trapezoid. meas integ switches to Simpson's
* rules on runs of equal steps, and over one clock edge of 4.35 fC it gave
* 11.9 fC.
*
* trtol is raised to 50: at tt the run then takes 1,200 accepted points and
* 160 to 170 s of CPU instead of 2,200 points and 260 to 270 s, and the
* window's charge from VDD comes out 1.9 % higher (11.27 pC against 11.06 pC).
* At 100 it stopped with 'timestep too small' at ss_cold, 0.9 ns after a clock
* edge.
.option trtol=50

.include ../build/seq/seq.spice
.include ../build/bench/seq_energy_clock.inc

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* sequencer supply behind 1 ohm, ammeter into the block; loads on their own
vdd    vdd_s  0      {vdd}
rvdd   vdd_s  vdd_r  1
vm_vdd vdd_r  vdd    0
vload  vload  0      {vdd}

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------

* host clock: 4 MHz, 200 ps edges, first edge at 250 ns, last at 4.5 us,
* through 1 kohm and an ammeter into CLK
rclk   osc    clk_m  1k
vm_clk clk_m  clk    0

* reset released at 440 ns, between the first and second edges
vrst   rst_s  0      pwl(0 0 440n 0 440.2n {vdd})
rrst   rst_s  rst_n  1k

* static pins through 10 kohm: EW = 3, FW = 12, analog inputs low
rew0   ew_0   vload  10k
rew1   ew_1   vload  10k
rew2   ew_2   0      10k
rfw0   fw_0   0      10k
rfw1   fw_1   0      10k
rfw2   fw_2   vload  10k
rfw3   fw_3   vload  10k
rpk    peak   0      10k
rxf    xfer   0      10k
rpn    pn     0      10k
rzp    zcp    0      10k
rzn    zcn    0      10k
rhf    half   0      10k

* POR_N held high: VDD is good throughout (the power-on reset is judged in bench powerup)
xseq clk rst_n vdd ew_0 ew_1 ew_2 fw_0 fw_1 fw_2 fw_3 peak xfer pn zcp zcn half
+ clk_req sp sn a bp bn zenp zenn trk syn ch1 ch2 ref2 clr dcdc_en keep vdd 0 seq

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* each output: ~150 um of Metal2 and the input of its next stage
.subckt output_load in vload
cw  in    0     20f
xb  out   in    vload 0 sg13g2_buf_1
.ends output_load
xl1  clk_req vload output_load
xl2  sp      vload output_load
xl3  sn      vload output_load
xl4  a       vload output_load
xl5  bp      vload output_load
xl6  bn      vload output_load
xl7  zenp    vload output_load
xl8  zenn    vload output_load
xl9  trk     vload output_load
xl10 syn     vload output_load
xl11 ch1     vload output_load
xl12 ch2     vload output_load
xl13 ref2    vload output_load
xl14 clr     vload output_load
xl15 dcdc_en vload output_load
xl16 keep    vload output_load

.save v(vdd_s) v(clk) v(rst_n) v(clr) v(trk) v(xseq.tmr_0) i(vm_vdd) i(vm_clk)

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------

.control
tran 100n 6.5u
rusage totiter tranpoints accept rejected time

let supply  = v(vdd_s)[0]
let half    = supply/2
let periods = 15
let start   = 0.69u
let stop    = start + periods*250n
meas tran blank_entry when v(clr)=half fall=1
meas tran tick_last   when v(xseq.tmr_0)=half cross=15 td=$&start
let phase = time - 250n*floor(time/250n)
let q_vdd = integ(i(vm_vdd))
let q_clk = integ(i(vm_clk)*(phase lt 60n))
meas tran q_vdd_start find q_vdd at=$&start
meas tran q_vdd_stop  find q_vdd at=$&stop
meas tran q_clk_start find q_clk at=$&start
meas tran q_clk_stop  find q_clk at=$&stop
meas tran i_leak      avg   i(vm_vdd) from=5.6u to=6.5u

* the count must step at every edge of the window
let in_count = tick_last lt stop
let charge_vdd = q_vdd_stop - q_vdd_start
let charge_clk = q_clk_stop - q_clk_start
let seq_energy_per_edge_fj = supply*(charge_vdd - i_leak*(stop - start) + charge_clk)/periods*1e15/in_count
let seq_leak_na = i_leak*1e9
let seq_clock_pin_fj = supply*charge_clk/periods*1e15
print blank_entry tick_last charge_vdd charge_clk seq_energy_per_edge_fj seq_leak_na seq_clock_pin_fj
.endc
.end
