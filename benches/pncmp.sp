pncmp bench: decision time of the polarity comparator at 0.3 V difference
* Both terminals driven through 1 kohm (the transducer's 23 nF makes them stiff); the
* difference swaps between -0.3 V and +0.3 V with 5 ns edges at three common modes:
* 1.35 V (after a flip at V_m = 2.7 V), 3.15 V (top of the range) and 0.45 V (low).
* PN loaded by a sg13g2_buf_1 input. Bias block: 10 nA sink || 1 Gohm.
* pncmp_rise_us / pncmp_fall_us: from the crossing of the inputs to PN at VDD / 2.
VDD vdd 0 {vdd}
VMEAS vdd vdd_x 0
* common mode 1.35 V
VP1 p10 0 PWL(0 1.2 20u 1.2 20.005u 1.5 40u 1.5 40.005u 1.2)
VN1 n10 0 PWL(0 1.5 20u 1.5 20.005u 1.2 40u 1.2 40.005u 1.5)
RP1 p10m p1 1k
RN1 n10 n1 1k
IB1 ib1 0 10n
RB1 ib1 0 1g
X1 p1 n1 pn1 vdd_x 0 ib1 pncmp
XL1 l1 pn1 vdd 0 sg13g2_buf_1
VM1 p10 p10m 0
* common mode 3.15 V
VP2 p20 0 PWL(0 3.0 20u 3.0 20.005u 3.3 40u 3.3 40.005u 3.0)
VN2 n20 0 PWL(0 3.3 20u 3.3 20.005u 3.0 40u 3.0 40.005u 3.3)
RP2 p20 p2 1k
RN2 n20 n2 1k
IB2 ib2 0 10n
RB2 ib2 0 1g
X2 p2 n2 pn2 vdd 0 ib2 pncmp
XL2 l2 pn2 vdd 0 sg13g2_buf_1
* common mode 0.45 V
VP3 p30 0 PWL(0 0.3 20u 0.3 20.005u 0.6 40u 0.6 40.005u 0.3)
VN3 n30 0 PWL(0 0.6 20u 0.6 20.005u 0.3 40u 0.3 40.005u 0.6)
RP3 p30 p3 1k
RN3 n30 n3 1k
IB3 ib3 0 10n
RB3 ib3 0 1g
X3 p3 n3 pn3 vdd 0 ib3 pncmp
XL3 l3 pn3 vdd 0 sg13g2_buf_1
.control
set num_threads=1
tran 5n 60u 0 20n
meas tran t1r WHEN v(pn1)=0.6 RISE=1 FROM=20u
meas tran t1f WHEN v(pn1)=0.6 FALL=1 FROM=40u
meas tran t2r WHEN v(pn2)=0.6 RISE=1 FROM=20u
meas tran t2f WHEN v(pn2)=0.6 FALL=1 FROM=40u
meas tran t3r WHEN v(pn3)=0.6 RISE=1 FROM=20u
meas tran t3f WHEN v(pn3)=0.6 FALL=1 FROM=40u
meas tran ivdd_lo AVG i(VMEAS) FROM=10u TO=19u
meas tran ivdd_hi AVG i(VMEAS) FROM=30u TO=39u
meas tran ipt_hi AVG i(VM1) FROM=30u TO=39u
let pncmp_rise_us = (t1r - 20.0025u)*1e6
let pncmp_fall_us = (t1f - 40.0025u)*1e6
let pncmp_rise_hicm_us = (t2r - 20.0025u)*1e6
let pncmp_fall_hicm_us = (t2f - 40.0025u)*1e6
let pncmp_rise_locm_us = (t3r - 20.0025u)*1e6
let pncmp_fall_locm_us = (t3f - 40.0025u)*1e6
let pncmp_vdd_na_pn_low = ivdd_lo*1e9
let pncmp_vdd_na_pn_high = ivdd_hi*1e9
let pncmp_pt_na = ipt_hi*1e9
* slowest decision at 1.35 and 3.15 V; the 0.45 V common mode lies under the comparator's
* range (max(PT_P, PT_N) >= ~0.9 V) and is printed only
let d1 = 0.5 * (pncmp_rise_us + pncmp_fall_us + abs(pncmp_rise_us - pncmp_fall_us))
let d2 = 0.5 * (pncmp_rise_hicm_us + pncmp_fall_hicm_us + abs(pncmp_rise_hicm_us - pncmp_fall_hicm_us))
let pncmp_decision_us = 0.5 * (d1 + d2 + abs(d1 - d2))
print pncmp_rise_us pncmp_fall_us pncmp_rise_hicm_us pncmp_fall_hicm_us pncmp_rise_locm_us pncmp_fall_locm_us pncmp_vdd_na_pn_low pncmp_vdd_na_pn_high pncmp_pt_na
print pncmp_decision_us
.endc
.end
