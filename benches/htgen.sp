* htgen: the half-time generator alone, from reset through ten half periods at 130 Hz
* VDD rises in 10 us; CLR holds the generator in reset until 20 us before SYN0. SYN comes
* from a 130 Hz pulse train (5 ns edges, 250 ns; written out as PWL because ngspice stepped
* over whole periods of a PULSE source under TMAX 10 us) through 1 kohm and a sg13g2_buf_1, as
* the sequencer drives it. CH1, CH2, REF2 and CLR follow the sequencer's pattern (PWL, 5 ns
* edges, through 1 kohm and a sg13g2_buf_1 each), changing with SYN's rising edge: CH1 high for
* SYN 8k+1 to 8k+2, CH2 for SYN 8k+2 to 8k+3, REF2 low (reference C1) only while C2 charges and
* high otherwise (C2, the freshest, from SYN 8k+3 on). HALF drives one sg13g2_buf_1 input. The bias
* is the real bias block, fed with 100 nA from VDD by a bench source with 100 Mohm in parallel;
* its other five outputs sink from VDD as their users would.
* duty_pct is printed for each half period whose HALF is used (half period 3 on: the ones
* starting at SYN2 .. SYN9): 100 * (next SYN - HALF rising) / (next SYN - this SYN).
* C2 is held from SYN3 to SYN10 (7 half periods, the longest hold), C1 from SYN2 to SYN9.
* Mismatch: signoff loads the kit's *_mismatch model sections for every sample of a row with
* samples = N (one seed a run); the deck asks for nothing itself, so it also serves the corners.
.param tp=3.846154m
.param t0=1.5m
.param tr=5n

* supply: 10 us ramp through 1 ohm with 100 nF of bench decoupling (without it ngspice stalled
* on the 1-ohm node at HALF's edge); the generator's own supply pin through an ammeter
vdd vdd_s 0 PWL(0 0 10u {vdd})
rvdd vdd_s vdd 1
cvdd vdd 0 100n
vm_ht vdd vdd_ht 0

* bias: 100 nA from VDD with 100 Mohm in parallel, into the real bias block
ibias vdd ibias 100n
rbias vdd ibias 100meg
xbias ibias ib_ht ib2 ib3 ib4 ib5 ib6 vdd 0 bias
vu2 vdd ib2 0
vu3 vdd ib3 0
vu4 vdd ib4 0
vu5 vdd ib5 0
vu6 vdd ib6 0

* the sequencer's outputs: sources through 1 kohm into kit buffers, on the sequencer's own
* rail (VDD through 1 ohm with 100 nF; sharing the generator's 1-ohm node made ngspice stall
* at some buffer edges with mismatch models)
vsq vdd_sq_s 0 PWL(0 0 10u {vdd})
rsq vdd_sq_s vdd_sq 1
csq vdd_sq 0 100n
vsyn syn_p 0 PWL(0 0 {t0+0*tp} 0 {t0+0*tp+tr} {vdd} {t0+0*tp+250n} {vdd} {t0+0*tp+250n+tr} 0
+ {t0+1*tp} 0 {t0+1*tp+tr} {vdd} {t0+1*tp+250n} {vdd} {t0+1*tp+250n+tr} 0
+ {t0+2*tp} 0 {t0+2*tp+tr} {vdd} {t0+2*tp+250n} {vdd} {t0+2*tp+250n+tr} 0
+ {t0+3*tp} 0 {t0+3*tp+tr} {vdd} {t0+3*tp+250n} {vdd} {t0+3*tp+250n+tr} 0
+ {t0+4*tp} 0 {t0+4*tp+tr} {vdd} {t0+4*tp+250n} {vdd} {t0+4*tp+250n+tr} 0
+ {t0+5*tp} 0 {t0+5*tp+tr} {vdd} {t0+5*tp+250n} {vdd} {t0+5*tp+250n+tr} 0
+ {t0+6*tp} 0 {t0+6*tp+tr} {vdd} {t0+6*tp+250n} {vdd} {t0+6*tp+250n+tr} 0
+ {t0+7*tp} 0 {t0+7*tp+tr} {vdd} {t0+7*tp+250n} {vdd} {t0+7*tp+250n+tr} 0
+ {t0+8*tp} 0 {t0+8*tp+tr} {vdd} {t0+8*tp+250n} {vdd} {t0+8*tp+250n+tr} 0
+ {t0+9*tp} 0 {t0+9*tp+tr} {vdd} {t0+9*tp+250n} {vdd} {t0+9*tp+250n+tr} 0
+ {t0+10*tp} 0 {t0+10*tp+tr} {vdd} {t0+10*tp+250n} {vdd} {t0+10*tp+250n+tr} 0)
vclr clr_p 0 PWL(0 {vdd} {t0-20u} {vdd} {t0-20u+tr} 0)
vch1 ch1_p 0 PWL(0 0 {t0+1*tp} 0 {t0+1*tp+tr} {vdd} {t0+2*tp} {vdd} {t0+2*tp+tr} 0
+ {t0+9*tp} 0 {t0+9*tp+tr} {vdd})
vch2 ch2_p 0 PWL(0 0 {t0+2*tp} 0 {t0+2*tp+tr} {vdd} {t0+3*tp} {vdd} {t0+3*tp+tr} 0)
vref2 ref2_p 0 PWL(0 {vdd} {t0+2*tp} {vdd} {t0+2*tp+tr} 0 {t0+3*tp} 0 {t0+3*tp+tr} {vdd})
rsyn syn_p syn_r 1k
rclr clr_p clr_r 1k
rch1 ch1_p ch1_r 1k
rch2 ch2_p ch2_r 1k
rref2 ref2_p ref2_r 1k
xbsyn syn syn_r vdd_sq 0 sg13g2_buf_1
xbclr clr clr_r vdd_sq 0 sg13g2_buf_1
xbch1 ch1 ch1_r vdd_sq 0 sg13g2_buf_1
xbch2 ch2 ch2_r vdd_sq 0 sg13g2_buf_1
xbref2 ref2 ref2_r vdd_sq 0 sg13g2_buf_1

* the generator, and its load: one sg13g2_buf_1 input
xht syn ch1 ch2 ref2 clr half vdd_ht 0 ib_ht htgen
xbhalf half_b half vdd_sq 0 sg13g2_buf_1
* wire load estimates: sequencer to generator and back, ~150 um of Metal2 at ~0.1 fF/um
cw_syn syn 0 20f
cw_ch1 ch1 0 20f
cw_ch2 ch2 0 20f
cw_ref2 ref2 0 20f
cw_clr clr 0 20f
cw_half half 0 15f

.control
save v(syn) v(half) v(vdd) i(vm_ht) v(xht.ramp) v(xht.h1) v(xht.h2) v(xht.vref)
tran 50n 39.985m 0 10u
let tp = 3.846154e-3
let t0 = 1.5e-3
meas tran vddv find v(vdd) at=1m
let vh = 0.5*vddv
* duty of each half period that uses HALF; a measure that fails leaves -1, printed as 0
let n = 2
while n < 10
  let ta = t0 + n*tp - 20e-6
  let tb = t0 + (n+1)*tp - 20e-6
  let tc = t0 + (n+1)*tp + 20e-6
  let tsa = -1
  let tsb = -1
  let th = -1
  meas tran tsa when v(syn)=$&vh rise=1 from=$&ta to=$&tb
  meas tran tsb when v(syn)=$&vh rise=1 from=$&tb to=$&tc
  let tf = tsa + 1e-6
  meas tran th when v(half)=$&vh rise=1 from=$&tf to=$&tb
  if (tsa > 0) & (tsb > 0) & (th > 0)
    let duty = 100*(tsb - th)/(tsb - tsa)
  else
    let duty = 0
  end
  echo "duty_pct = $&duty"
  let n = n + 1
end
* held V_A at the end of each first refresh, and C2's droop over its 7 half periods of hold
let t1 = t0 + 2*tp - 1e-6
let t2 = t0 + 3*tp - 1e-6
let t3 = t0 + 10*tp - 1e-6
meas tran va1 find v(xht.h1) at=$&t1
meas tran va2 find v(xht.h2) at=$&t2
meas tran va2end find v(xht.h2) at=$&t3
let droop = (va2 - va2end)*1e3
echo "va_c1_v = $&va1"
echo "va_c2_v = $&va2"
echo "droop_7half_mv = $&droop"
* comparator: delay from the ramp meeting VREF to HALF, and HALF's fall after SYN (half period
* from SYN5); supply current over that half period (includes the 10 nA into IB)
let ta = t0 + 5*tp + 1e-6
let tb = t0 + 6*tp - 1e-6
meas tran tx when v(xht.ramp)=v(xht.vref) rise=1 from=$&ta to=$&tb
meas tran th5 when v(half)=$&vh rise=1 from=$&ta to=$&tb
meas tran hfall trig v(syn) val=$&vh rise=1 td=$&tb targ v(half) val=$&vh fall=1 td=$&tb
let dly = (th5 - tx)*1e6
let fall = hfall*1e9
echo "cmp_delay_us = $&dly"
echo "half_fall_ns = $&fall"
let ta = t0 + 5*tp
let tb = t0 + 6*tp
meas tran iavg avg i(vm_ht) from=$&ta to=$&tb
let idd = iavg*1e9
echo "idd_na = $&idd"
.endc
.end
