vmth bench: hysteresis and offset of the V_m track-and-hold comparator
* V_DIV from the divider (vdiv) on V_H, V_H from a PWL through the selector's 1 kohm:
* V_H rises 2.50 -> 2.70 V over 1 ms and stays (the build-up's top), HOLD rises at 1.2 ms
* (the sequencer's buffer), then V_H ramps slowly up by 40 mV (5 mV on V_DIV) and back down
* over 2 ms each (25 V/s, slower than the comparator), then a 0.26 V transfer step down.
* XFER loaded by a sg13g2_buf_1 input. Bias block: 10 nA sink || 1 Gohm.
* vmth_offset_mv: V_DIV at XFER rising minus V_DIV held (at HOLD rising); vmth_hyst_mv: V_DIV
* at XFER rising minus V_DIV at XFER falling. Both on V_DIV.
.include ../spice/vmth.spice
VH vh0 0 PWL(0 2.5 1m 2.7 1.3m 2.7 3.3m 2.74 5.3m 2.7 5.6m 2.7 5.601m 2.44 6m 2.44)
RSEL vh0 vh 1k
XDIV vh vdiv 0 vdiv
VDD vdd 0 {vdd}
VMEAS vdd vdd_x 0
VHOLD hold0 0 PWL(0 0 1.2m 0 1.20001m {vdd})
XBH hold hold0 vdd 0 sg13g2_buf_1
IBIAS ib 0 10n
RBIAS ib 0 1g
XDUT vdiv xfer hold vdd_x 0 ib vmth
XLOAD xfer_b xfer vdd 0 sg13g2_buf_1
.control
set num_threads=1
tran 1u 6m 0 2u
meas tran vheld FIND v(vdiv) AT=1.2m
meas tran t_up WHEN v(xfer)=0.6 RISE=1 FROM=1.25m
meas tran vdiv_up FIND v(vdiv) AT=t_up
meas tran t_dn WHEN v(xfer)=0.6 FALL=1 FROM=t_up
meas tran vdiv_dn FIND v(vdiv) AT=t_dn
meas tran xfer_track MAX v(xfer) FROM=0.1m TO=1.19m
meas tran ct_drift FIND v(xdut.ct) AT=5.55m
meas tran ct_held FIND v(xdut.ct) AT=1.25m
meas tran ivdd AVG i(VMEAS) FROM=0.5m TO=1.1m
meas tran ivdd_hold AVG i(VMEAS) FROM=1.3m TO=2.0m
let vmth_offset_mv = (vdiv_up - vheld)*1000
let vmth_hyst_mv = (vdiv_up - vdiv_dn)*1000
let vmth_droop_mv = (ct_held - ct_drift)*1000
let vmth_current_na = ivdd*1e9
let vmth_hold_current_na = ivdd_hold*1e9
print vmth_offset_mv vmth_hyst_mv vmth_droop_mv vmth_current_na vmth_hold_current_na xfer_track
.endc
.end
