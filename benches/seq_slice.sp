seq_slice: the sequencer alone, a 100 us clocked slice from reset, one flip, then the clock stopped (leakage)
* Clock: a 4 MHz oscillator with 200 ps edges (written out corner by corner by tools/clock_pwl.py,
* `make seq-slice`, so that each edge is a breakpoint of the time step), gated by the bench's enable
* in a kit and2 cell,
* which drives CLK as the host's output would. The enable stops the clock at 80 us.
* The sequencer's supply is vdd alone; drivers and loads sit on vddb, so i(vdd) is the block's own.
.include ../build/seq/seq.spice
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* host clock: oscillator, enable, and2 driver
.include ../build/bench/clock_200ps.inc
ven en 0 pwl(0 {vdd} 80u {vdd} 80.0002u 0)
xclk clk osc en vddb 0 sg13g2_and2_1
* reset released at 2 us; PEAK as the peak detector gives it after the release at ~22 us:
* high (unarmed) at 23 us, low at 26 us (armed), high at 30 us (the crest), low at 31 us
vrst rsts 0 pwl(0 0 2u 0 2.0002u {vdd})
rrst rsts rst_n 1k
vpk pks 0 pwl(0 0 23u 0 23.0002u {vdd} 26u {vdd} 26.0002u 0 30u 0 30.0002u {vdd} 31u {vdd} 31.0002u 0)
rpk pks peak 1k
* static pins through 10 kohm: EW = 3, FW = 12, XFER, PN, ZCP, ZCN, HALF low
rew0 ew_0 vddb 10k
rew1 ew_1 vddb 10k
rew2 ew_2 0 10k
rfw0 fw_0 0 10k
rfw1 fw_1 0 10k
rfw2 fw_2 vddb 10k
rfw3 fw_3 vddb 10k
rxf xfer 0 10k
rpn pn 0 10k
rzp zcp 0 10k
rzn zcn 0 10k
rhf half 0 10k
* POR_N held high: VDD is good throughout (the power-on reset is judged in bench powerup)
xseq clk rst_n vdd ew_0 ew_1 ew_2 fw_0 fw_1 fw_2 fw_3 peak xfer pn zcp zcn half
+ clk_req sp sn a bp bn zenp zenn trk syn ch1 ch2 ref2 clr dcdc_en keep vdd 0 seq
* each output loaded with a kit buffer input (its next stage, a level shifter or a gate)
xl1 l1 clk_req vddb 0 sg13g2_buf_1
xl2 l2 sp vddb 0 sg13g2_buf_1
xl3 l3 sn vddb 0 sg13g2_buf_1
xl4 l4 a vddb 0 sg13g2_buf_1
xl5 l5 bp vddb 0 sg13g2_buf_1
xl6 l6 bn vddb 0 sg13g2_buf_1
xl7 l7 zenp vddb 0 sg13g2_buf_1
xl8 l8 zenn vddb 0 sg13g2_buf_1
xl9 l9 trk vddb 0 sg13g2_buf_1
xl10 l10 syn vddb 0 sg13g2_buf_1
xl11 l11 ch1 vddb 0 sg13g2_buf_1
xl12 l12 ch2 vddb 0 sg13g2_buf_1
xl13 l13 ref2 vddb 0 sg13g2_buf_1
xl14 l14 clr vddb 0 sg13g2_buf_1
xl15 l15 dcdc_en vddb 0 sg13g2_buf_1
xl16 l16 keep vddb 0 sg13g2_buf_1
.save v(vdd) v(clk) v(rst_n) v(peak) v(zcp) v(clk_req) v(sp) v(sn) v(a) v(bp) v(bn) v(zenp) v(trk) v(syn)
+ v(ch1) v(ch2) v(ref2) v(clr) v(dcdc_en) i(vdd)
.control
tran 1n 100u 0 10n
rusage all
let half = v(vdd)[0]/2
meas tran clr_fall when v(clr)=half fall=1
meas tran a_rise when v(a)=half rise=1
meas tran a_fall when v(a)=half fall=1
meas tran bp_max max v(bp) from=0 to=100u
meas tran syn_rise when v(syn)=half rise=1
meas tran syn_fall when v(syn)=half fall=1
meas tran ch1_rise when v(ch1)=half rise=1
meas tran sp_fall when v(sp)=half fall=1
meas tran sn_rise when v(sn)=half rise=2
meas tran req_fall when v(clk_req)=half fall=1
meas tran dcdc_max max v(dcdc_en) from=0 to=100u
meas tran i_active avg i(vdd) from=30u to=56u
meas tran i_clocked avg i(vdd) from=60u to=80u
meas tran i_leak avg i(vdd) from=85u to=100u
let a_ns = (a_fall - a_rise)*1e9
let syn_ns = (syn_fall - syn_rise)*1e9
let a_to_syn_ns = (syn_rise - a_fall)*1e9
let i_clocked_na = -i_clocked*1e9
let i_leak_na = -i_leak*1e9
let i_active_na = -i_active*1e9
print a_ns syn_ns a_to_syn_ns bp_max i_active_na i_clocked_na i_leak_na
.endc
.end
