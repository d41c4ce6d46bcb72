pkdet bench: trip, arming margin and false arming of the peak detector
* ------------------------------------------------------------------------------------------
* pkdet.sp: trip, arming margin and false arming of PKDET
* ------------------------------------------------------------------------------------------
* Five copies of pkdet, each with its own V_H, V_DDA, TRK and bias:
*   A  sine peak: the transducer (23 nF) driven by its 130 Hz current, 0.7 V around 2.7 V,
*      peak 3.4 V at 0.6 ms, through the selector's 1 kohm; TRK falls at 0.2 ms
*   B  transfer before the peak: V_H peaks at 3.4 V at 0.8 ms; TRK falls at 0.1 ms, is high
*      again from 199.5 us to 218 us while V_H drops 0.26 V in 1 us at 200 us (energize), and
*      KEEP rises with that lock (the tracker's step turns over at its release); V_H then
*      rises 78 mV to its peak, the least rise after a last transfer: PEAK must fall soon after
*      the release, with little rise of V_H, and rise again at the peak
*   C  flat: 3.0 V with 2.5 mV of ripple (1 mV at 50 kHz, 0.25 mV at 7 kHz); TRK falls at
*      0.1 ms, then B's lock with its 0.26 V drop but KEEP low (a lock that is not a
*      transfer's, as a flip's), then flat again
*   D  falling: the sine of A with its peak at 0.15 ms; TRK falls at 0.2 ms
*   E  after reset: V_H decays from 0.4 V (time constant 0.2 ms), V_DDA = V_S; TRK falls
*      at 50 us
* V_DDA = max(V_H, V_S) from the selector, behind 1 kohm with its 70 pF decap. TRK comes from
* a sg13g2_buf_1 (the sequencer's drive), PEAK is loaded by a sg13g2_buf_1 input, and the
* bias block is a 10 nA sink beside 1 Gohm. VDD is fed through 1 ohm onto 100 nF of decap.
* Figures: trip_mv (A, B), V_H's peak minus V_H at PEAK's rise after arming (B: after the
* transfer's lock); arm_margin_mv (A), V_H at PEAK's fall minus V_H at TRK's fall;
* rearm_rise_mv and rearm_us (B), V_H's rise and the time from the transfer's release to
* PEAK's fall;
* peak_falls_flat (C) and peak_falls_falling (D, E), falling edges of PEAK while TRK is low,
* over the whole run.
* TRK's own rise pulls a high PEAK low; those edges are the lock's and are not counted.
.include ../spice/pkdet.spice
.param f0=130 w0={2*3.14159265*f0} va=0.7 vc=2.7 cp=23n ipk={cp*w0*va}

VDD0 vdd0 0 {vdd}
* KEEP as the sequencer drives it: held low for A, C, D, E (a kit buffer with its input grounded
* there stopped ngspice at ff_cold, 0.66 ms, inside the buffer); for B high from its transfer's
* lock on, through a kit buffer
VKL keepl 0 0
VKB keepb0 0 PWL(0 0 0.1995m 0 0.19951m {vdd})
XKB keepb keepb0 vdd 0 sg13g2_buf_1
RVDD vdd0 vdd 1
CVDD vdd 0 100n

* ---- A: sine peak --------------------------------------------------------------------------
.param pha={90 - w0*0.6m*180/3.14159265}
CPA pta 0 {cp}
IPA 0 pta SIN(0 {ipk} {f0} 0 0 {pha+90})
.ic v(pta)={vc + va*sin(pha*3.14159265/180)}
RSA pta vha 1k
BDA vdda0 0 V = max(V(pta), {vs})
RDA vdda0 vdda 1k
CDA vdda 0 70p
VMEAS vdda vdda_x 0
VTA trka0 0 PWL(0 {vdd} 0.2m {vdd} 0.20001m 0)
XBA trka trka0 vdd 0 sg13g2_buf_1
IBA iba 0 10n
RBA iba 0 1g
XA vha peaka trka keepl vdda_x vdd 0 iba pkdet
XLA la peaka vdd 0 sg13g2_buf_1

* ---- B: transfer, then the last rise to the peak -------------------------------------------
VB vb1 0 SIN({vc} {va} {f0} 0 0 {90 - w0*0.8m*180/3.14159265})
VBS vb0 vb1 PWL(0 0 0.2m 0 0.201m -0.26)
RSB vb0 vhb 1k
BDB vddb0 0 V = max(V(vhb), {vs})
RDB vddb0 vddb 1k
CDB vddb 0 70p
VTB trkb0 0 PWL(0 {vdd} 0.1m {vdd} 0.10001m 0 0.1995m 0 0.19951m {vdd} 0.218m {vdd} 0.21801m 0)
XBB trkb trkb0 vdd 0 sg13g2_buf_1
IBB ibb 0 10n
RBB ibb 0 1g
XB vhb peakb trkb keepb vddb vdd 0 ibb pkdet
XLB lb peakb vdd 0 sg13g2_buf_1

* ---- C: flat, a transfer drop, flat --------------------------------------------------------
VC vc2 0 SIN(0 1m 50k)
VC2 vc1 vc2 SIN(0 0.25m 7k)
VCS vc0 vc1 PWL(0 3.0 0.2m 3.0 0.201m 2.74)
RSC vc0 vhc 1k
BDC vddc0 0 V = max(V(vhc), {vs})
RDC vddc0 vddc 1k
CDC vddc 0 70p
XBC trkc trkb0 vdd 0 sg13g2_buf_1
IBC ibc 0 10n
RBC ibc 0 1g
XC vhc peakc trkc keepl vddc vdd 0 ibc pkdet
XLC lc peakc vdd 0 sg13g2_buf_1

* ---- D: falling after the peak -------------------------------------------------------------
VD vd0 0 SIN({vc} {va} {f0} 0 0 {90 - w0*0.15m*180/3.14159265})
RSD vd0 vhd 1k
BDD vddd0 0 V = max(V(vhd), {vs})
RDD vddd0 vddd 1k
CDD vddd 0 70p
XBD trkd trka0 vdd 0 sg13g2_buf_1
IBD ibd 0 10n
RBD ibd 0 1g
XD vhd peakd trkd keepl vddd vdd 0 ibd pkdet
XLD ld peakd vdd 0 sg13g2_buf_1

* ---- E: decay after reset ------------------------------------------------------------------
VE ve0 0 EXP(0.4 0 0 0.2m)
RSE ve0 vhe 1k
VDE vdde0 0 {vs}
RDE vdde0 vdde 1k
CDE vdde 0 70p
VTE trke0 0 PWL(0 {vdd} 50u {vdd} 50.01u 0)
XBE trke trke0 vdd 0 sg13g2_buf_1
IBE ibe 0 10n
RBE ibe 0 1g
XE vhe peake trke keepl vdde vdd 0 ibe pkdet
XLE le peake vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vha) v(vhb) v(peaka) v(peakb) v(peakc) v(peakd) v(peake) v(trkc) v(trkd) v(trke) i(VMEAS)
tran 0.2u 1.4m 0 0.5u

* A: arming, trip, current
meas tran vha_rel  FIND v(vha) AT=0.2m
meas tran ta_arm   WHEN v(peaka)=0.6 FALL=1 FROM=0.2m
meas tran vha_arm  FIND v(vha) AT=ta_arm
meas tran vha_max  MAX v(vha) FROM=0.3m TO=1.0m
meas tran ta_max   MAX_AT v(vha) FROM=0.3m TO=1.0m
meas tran ta_trip  WHEN v(peaka)=0.6 RISE=1 FROM=ta_arm
meas tran vha_trip FIND v(vha) AT=ta_trip
meas tran ivdda_track AVG i(VMEAS) FROM=0.45m TO=0.58m
meas tran ivdda_lock  AVG i(VMEAS) FROM=0.1m TO=0.19m

* B: after the transfer's lock (TRK falls at 218.01 us) PEAK rises and falls as the tracker
* settles; V_H's rise until that fall is the arming after a transfer, then the trip
meas tran vhb_rel  FIND v(vhb) AT=0.21801m
meas tran tb_arm   WHEN v(peakb)=0.6 FALL=1 FROM=0.21801m
meas tran vhb_arm  FIND v(vhb) AT=tb_arm
meas tran vhb_max  MAX v(vhb) FROM=0.3m TO=1.2m
meas tran tb_trip  WHEN v(peakb)=0.6 RISE=1 FROM=tb_arm
meas tran vhb_trip FIND v(vhb) AT=tb_trip

let trip_mv = (vha_max - vha_trip)*1000
print trip_mv
let trip_mv = (vhb_max - vhb_trip)*1000
print trip_mv
let arm_margin_mv = (vha_arm - vha_rel)*1000
print arm_margin_mv
let rearm_rise_mv = (vhb_arm - vhb_rel)*1000
let rearm_us = (tb_arm - 0.21801m)*1e6
print rearm_rise_mv rearm_us
let pkdet_delay_us = (ta_trip - ta_max)*1e6
let pkdet_current_na = ivdda_track*1e9
let pkdet_lock_current_na = ivdda_lock*1e9
print pkdet_delay_us pkdet_current_na pkdet_lock_current_na

* C, D, E: falling edges of PEAK while TRK is low
let n = length(time)
let high = v(peakc) gt 0.6
let free = v(trkc) lt 0.6
let peak_falls_flat = mean(((high[0,n-2] - high[1,n-1]) gt 0)*free[1,n-1])*(n-1)
print peak_falls_flat
let high = v(peakd) gt 0.6
let free = v(trkd) lt 0.6
let peak_falls_falling = mean(((high[0,n-2] - high[1,n-1]) gt 0)*free[1,n-1])*(n-1)
print peak_falls_falling
let high = v(peake) gt 0.6
let free = v(trke) lt 0.6
let peak_falls_falling = mean(((high[0,n-2] - high[1,n-1]) gt 0)*free[1,n-1])*(n-1)
print peak_falls_falling
.endc
.end
