* system: himmel_flip whole circuit from power-up through six transducer cycles
* ------------------------------------------------------------------------------------------
* system.sp  whole circuit from power-up, six cycles
* ------------------------------------------------------------------------------------------
* Run by benches/system.py, which puts the corner's models, the leaf cells and the kit's
* standard cells in front of this body.
* The run starts from rest (uic), never from an operating point: every node starts at 0. A bench
* current pulse charges C_S to {vs} in the first 20 us (as a charged storage capacitor comes on),
* and V_DDA follows it through the selector; VDD then rises from 0 in 10 us from 22 us, with
* RST_N low. The transducer current rises through zero at trel, where RST_N is released.
* (A start with C_S and V_DDA set to {vs} at t = 0 and every other node at 0 stopped ngspice at
* its first time point at ff_cold: every V_DDA-domain node had to jump at once. A 5 us charge
* coupled PT up to 97 mV before V_DDA could close SP and SN.)

.include ../spice/himmel_flip.spice
.include ../rtl/sg13g2_xspice.spice
.include ../build/seq/seq_xspice.spice
.include host_clock.inc
* time-step marks every 20 ns while C_S and V_DDA and then VDD rise (0 to 34 us), a source on a
* node of its own: as VDD passes 0.4 to 0.7 V the trackers, comparators and the kit's port
* cells leave their unpowered states, and a step of ~0.4 us across that stopped ngspice at
* ss_cold (doc/notes/system-powerup-steps.md)
.include ../build/bench/powerup_marks.inc
* step guard: a breakpoint every 100 ns from 40 us on while a slow comparator's gain stage is
* inside its window (benches/system_guard.txt, tools/step_guard.py); such a decision inside one
* 1 us step stopped ngspice (doc/notes/system-maxsel-stop.md)
.include ../build/bench/system_guard.inc

* V_OC (voc) and V_S (vs) come from the corner: benches/system.py sets voc to 0.7 V ahead of
* the corner's header, which may give another
.param fpt  = 130
.param cpt  = 23n
.param trel = 60u
.param ipk  = {2*3.141592653589793*fpt*cpt*voc}

* ---- transducer: current source, ammeters on the source and on C_P ----
ipt   pt_n ipt_o sin(0 {ipk} {fpt} 0 0 {-360*fpt*trel})
vm_pt ipt_o pt_p 0
vm_cp pt_p cp_t 0
cp    cp_t pt_n {cpt}
rpt   pt_p pt_n 10g
* the terminals to ground: ~5 pF of pad, package and board each, and 100 Mohm of board leakage
* (PT's common mode has no other path while SP and SN are open, as in a flip)
cptp  pt_p 0 5p
cptn  pt_n 0 5p
rptp  pt_p 0 100meg
rptn  pt_n 0 100meg

* ---- inductor (external part): 4.89 ohm at 25 C, +0.39 %/K, 5 pF winding ----
l1 lx_p l_m 220u
rl l_m lx_n 4.93 tc1=3.9e-3
cl lx_p lx_n 5p

* ---- storage capacitor, 20 mohm ESR; ammeter at the pin. The bench charges it to {vs} with a
* current pulse ({vs/2} A for 20 us, 0.1 us edges: 10 uF x {vs}) that ends before VDD rises ----
vm_vs vs cs_e 0
rcs   cs_e cs_t 20m
cs    cs_t 0 10u
ics   0 cs_t pwl(0 0 0.1u {vs/2} 20u {vs/2} 20.1u 0)

* ---- control supply: ramp from 0 in 10 us from 22 us, 1 ohm, 100 nF bench decoupling ----
vdd    vdd_s 0 pwl(0 0 22u 0 32u {vdd})
rvdd   vdd_s vdd_r 1
cvdd   vdd_r 0 100n
vm_vdd vdd_r vdd 0

* ---- bias: 100 nA from the bench's source at VDD, 1 Gohm ----
ibias vdd_s ib_n pwl(0 0 22u 0 32u 100n)
rib   vdd_s ib_n 1g
vm_ib ib_n ibias 0

* ---- host clock: 4 MHz, run only while CLK_REQ is high ----
xclk clk clk_req host_clock

* ---- host: DCDC_EN into a host buffer ----
vhost hvdd 0 {vdd}
xhd   dcdc_host dcdc_en hvdd 0 sg13g2_buf_1

* ---- reset: released at trel, 5 ns edge, 1 kohm ----
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrst rst_s rst_n 1k

* ---- static pins: EW = 3 (011), FW = 12 (1100), 10 kohm each ----
rew0 ew_0 vdd_s 10k
rew1 ew_1 vdd_s 10k
rew2 ew_2 0 10k
rfw0 fw_0 0 10k
rfw1 fw_1 0 10k
rfw2 fw_2 vdd_s 10k
rfw3 fw_3 vdd_s 10k

xdut pt_p pt_n lx_p lx_n vs vdd 0 ibias clk clk_req rst_n
+ ew_0 ew_1 ew_2 fw_0 fw_1 fw_2 fw_3 dcdc_en himmel_flip

.save v(pt_p) v(pt_n) v(lx_p) v(lx_n) v(vs) v(dcdc_en) v(rst_n)
+ v(xdut.vdda) v(xdut.vh) v(xdut.a) v(xdut.bp) v(xdut.bn)
+ i(vm_pt) i(vm_cp) i(vm_vs) i(vm_vdd) i(vm_ib) v(vdd)

.control
set num_threads=1
* ngspice sets trtol to 1 when XSPICE devices are present. 50 loosens the time-step control
* of charge truncation alone (Newton keeps reltol=1e-4): a flip costs ~1,100 time points
* instead of ~1,950 at 7; a whole run at tt with TMAX 0.2 us and trtol 7 gave the same net
* power to 0.02 % and every row the same verdict (doc/notes/system-cpu.md).
* reltol=1e-3 stopped at PKDET's first decision (same note).
set xtrtol=50
set wr_singlescale
set wr_vecnames
* time to 16 digits: edges step at 10 ps a few ms into the run
option numdgt=15
* trel, six cycles of 130 Hz and 400 us for the last flip (keep in step with fpt and trel)
tran 50n 46.61m 0 1u uic
wrdata system.dat v(pt_p) v(pt_n) v(lx_p) v(lx_n) v(vs) v(dcdc_en) v(rst_n) v(xdut.vdda) v(xdut.vh) v(xdut.a) v(xdut.bp) v(xdut.bn) i(vm_pt) i(vm_cp) i(vm_vs) i(vm_vdd) i(vm_ib) v(vdd)
eprvcd clk > clock.vcd
rusage
.endc
.end
