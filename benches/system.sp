* system: himmel_flip whole circuit from reset through six PT cycles
* The transducer is a sine current source beside C_P = 23 nF (I_0 = w C_P V_OC); reset is
* released at phase 0 of that current (its rising zero crossing), trel after the start.
* The inductor is 220 uH with a copper winding of Q = 20 at 70.75 kHz (4.89 ohm at 25 C,
* +0.39 %/K) and 5 pF of winding capacitance. C_S = 10 uF is pre-charged to {vs}.
* The host clock (4 MHz, 5 ns edges) passes through the host's clock gate, enabled by
* CLK_REQ, and reaches CLK through 1 kohm. EW = 3 and FW = 12 through 10 kohm each.
* Writes system.dat for the measurement code (himmel_flip/measure.py), which prints the figures.

.param voc=0.7
.param fpt=130
.param cpt=23n
.param trel=20u
.param ipk={2*3.141592653589793*fpt*cpt*voc}
.include ../spice/himmel_flip.spice

* transducer: current source, ammeters on the source and on C_P
ipt pt_n ipt_o sin(0 {ipk} {fpt} 0 0 {-360*fpt*trel})
vm_pt ipt_o pt_p 0
vm_cp pt_p cp_t 0
cp cp_t pt_n {cpt}
rpt pt_p pt_n 10g

* inductor model (external part): R at 27 C is 4.89 * (1 + 0.0039 * 2) = 4.93 ohm
l1 lx_p l_m 220u
rl l_m lx_n 4.93 tc1=3.9e-3
cl lx_p lx_n 5p

* storage capacitor with 20 mohm ESR, pre-charged; ammeter between the pin and the capacitor
vm_vs vs cs_e 0
rcs cs_e cs_t 20m
cs cs_t 0 10u
.ic v(cs_t)={vs}

* control supply: 1 ohm source impedance and 100 nF bench decoupling, ammeter into the pin
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd_r 1
cvdd vdd_r 0 100n
vm_vdd vdd_r vdd 0

* bias: 100 nA from the bench's source at VDD, 1 Gohm output resistance, ammeter
ibias vdd_s ib_n 100n
rib vdd_s ib_n 1g
vm_ib ib_n ibias 0

* host clock: oscillator with 5 ns edges, host clock gate enabled by CLK_REQ, 1 kohm to CLK
vhost hvdd 0 {vdd}
vosc osc 0 pulse(0 {vdd} 0 5n 5n 120n 250n)
xicg hclk osc clk_req 0 hvdd 0 sg13g2_slgcp_1
vm_clk hclk hclk_m 0
rclk hclk_m clk 1k
* the host's inputs: DCDC_EN into a host buffer
xhd dcdc_host dcdc_en hvdd 0 sg13g2_buf_1

* reset, released at trel with a 5 ns edge through 1 kohm
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrst rst_s rst_n 1k

* static pins: EW = 3 (011), FW = 12 (1100)
rew0 ew_0 vdd_s 10k
rew1 ew_1 vdd_s 10k
rew2 ew_2 0 10k
rfw0 fw_0 0 10k
rfw1 fw_1 0 10k
rfw2 fw_2 vdd_s 10k
rfw3 fw_3 vdd_s 10k

xdut pt_p pt_n lx_p lx_n vs vdd 0 ibias clk clk_req rst_n
+ ew_0 ew_1 ew_2 fw_0 fw_1 fw_2 fw_3 dcdc_en himmel_flip

.save v(pt_p) v(pt_n) v(lx_p) v(lx_n) v(vs) v(dcdc_en) v(rst_n) v(clk_req)
+ v(xdut.vdda) v(xdut.vh) v(xdut.a) v(xdut.bp) v(xdut.bn) v(xdut.syn) v(hclk)
+ i(vm_pt) i(vm_cp) i(vm_vs) i(vm_vdd) i(vm_ib) i(vm_clk) v(vdd) v(ibias)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* six cycles of 130 Hz after trel = 20 us, and 400 us for the last flip (keep in step with fpt and trel)
tran 20n 46.6m 0 1u
wrdata system.dat time v(pt_p) v(pt_n) v(lx_p) v(lx_n) v(vs) v(dcdc_en) v(rst_n) v(xdut.vdda) v(xdut.vh) v(xdut.a) v(xdut.bp) v(xdut.bn) v(xdut.syn) v(hclk) i(vm_pt) i(vm_cp) i(vm_vs) i(vm_vdd) i(vm_ib) i(vm_clk) v(vdd) v(ibias) v(clk_req)
.endc
