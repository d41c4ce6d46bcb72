vdiv bench: ratio, current, step settling and flatness of the V_H / 8 divider
* vdiv_settle_us counts from the start of the 1 us step to |V_DIV - final| < 0.5 mV.
* V_H from the transducer node through the selector's on-resistance (1 kohm): a transfer
* takes 0.26 V off V_PT in 1 us (2.7 -> 2.44 V). V_DIV loaded by the V_m tracker's input
* (two 20/1 um HV PMOS gates) and the over-voltage comparator: 0.1 pF in all (estimate).
VH vh0 0 PWL(0 2.7 100u 2.7 101u 2.44)
RSEL vh0 vh 1k
VMEAS vh vh_x 0
XDUT vh_x vdiv 0 vdiv
CLOAD vdiv 0 0.1p
* a second copy for the frequency response, driven the same way
VHA vha0 0 DC 2.7 AC 1
RSELA vha0 vha 1k
XAC vha vdiva 0 vdiv
CLOADA vdiva 0 0.1p
.control
set num_threads=1
tran 0.05u 400u 0 0.1u
meas tran vdiv0 AVG v(vdiv) FROM=80u TO=100u
meas tran vh0m AVG v(vh_x) FROM=80u TO=100u
meas tran ivh AVG i(VMEAS) FROM=80u TO=100u
meas tran vdivf AVG v(vdiv) FROM=380u TO=400u
meas tran vhf AVG v(vh_x) FROM=380u TO=400u
let err = abs(v(vdiv) - vdivf)
meas tran t_settle WHEN err=0.5m FALL=LAST
let vdiv_ratio = vdiv0/vh0m
let vdiv_ratio_err_pct = (vdiv_ratio*8 - 1)*100
let vdiv_current_na = ivh*1e9
let vdiv_settle_us = (t_settle - 100u)*1e6
print vdiv_ratio vdiv_ratio_err_pct vdiv_current_na vdiv_settle_us
ac dec 20 10 10meg
let rr = abs(v(vdiva))/abs(v(vha))
meas ac r10 FIND rr AT=10
meas ac r1m FIND rr AT=1meg
meas ac rmax MAX rr FROM=10 TO=1meg
meas ac rmin MIN rr FROM=10 TO=1meg
let vdiv_flat_pct = 100*max(abs(rmax/r10 - 1), abs(rmin/r10 - 1))
print vdiv_flat_pct
.endc
.end
