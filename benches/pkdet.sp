pkdet bench: trip of the peak detector on a slow sine peak of V_H
* V_H: the transducer (23 nF) driven by its sine current, 130 Hz, 0.7 V amplitude around
* 2.7 V (peak 3.4 V at t = 0.6 ms), through the selector's on-resistance (1 kohm).
* V_DDA = max(V_H, V_S) from the selector, behind 1 kohm with its 70 pF decap.
* TRK from a sg13g2_buf_1 (the sequencer's drive), released 0.4 ms before the peak.
* PEAK loaded by a sg13g2_buf_1 input. Bias block: 10 nA sink || 1 Gohm.
.param vc=2.7 va=0.7 f0=130 cp=23n tpk=0.6m
.param w0={2*3.14159265*f0} ph={90 - w0*tpk*180/3.14159265}
.param ipk={cp*w0*va}
CP pt 0 {cp}
IPT 0 pt SIN(0 {ipk} {f0} 0 0 {ph+90})
.ic v(pt)={vc + va*sin(ph*3.14159265/180)}
RSEL pt vh 1k
* V_DDA from the selector: max(V_H, V_S)
BDDA vdda0 0 V = max(V(pt), {vs})
RDDA vdda0 vdda 1k
CDDA vdda 0 70p
VMEAS vdda vdda_x 0
VDD vdd 0 {vdd}
* TRK: high (lock) until 0.2 ms, through the sequencer's buffer
VTRK trk0 0 PWL(0 {vdd} 0.2m {vdd} 0.20001m 0)
XBT trk trk0 vdd 0 sg13g2_buf_1
IBIAS ib 0 10n
RBIAS ib 0 1g
.include ../spice/pkdet.spice
XDUT vh peak trk vdda_x vdd 0 ib pkdet
XLOAD peak_b peak vdd 0 sg13g2_buf_1
.control
set num_threads=1
tran 0.2u 0.8m 0 0.5u
meas tran vh_max MAX v(vh) from=0.3m to=0.8m
meas tran t_vhmax MAX_AT v(vh) from=0.3m to=0.8m
meas tran t_peak WHEN v(peak)=0.6 RISE=1 FROM=0.21m
meas tran vh_trip FIND v(vh) AT=t_peak
meas tran ivdda_track AVG i(VMEAS) FROM=0.3m TO=0.55m
meas tran ivdda_lock AVG i(VMEAS) FROM=0.1m TO=0.19m
meas tran peak_early MAX v(peak) FROM=0.21m TO=0.59m
let trip_mv = (vh_max - vh_trip)*1000
let pkdet_delay_us = (t_peak - t_vhmax)*1e6
let pkdet_current_na = ivdda_track*1e9
let pkdet_lock_current_na = ivdda_lock*1e9
print trip_mv pkdet_delay_us pkdet_current_na pkdet_lock_current_na
.endc
.end
