tracker bench: loop stability of the voltage tracker in every state in use
* ------------------------------------------------------------------------------------------
* tracker.sp: phase margin of the tracker loop, each state and load
* ------------------------------------------------------------------------------------------
* The loop is cut at the amplifier's feedback input FB by a series test source between CT
* and FB (0 V DC, so the closed loop sets the DC point). The impedance behind it (C_T) is
* 40 times lower than ahead of it (the input gate), so loop gain = -v(ct)/v(fb).
* Copies, each with its own 10 nA bias sink beside 1 Gohm:
*   A  PKDET lock: VSUP = V_DDA = 3.4 V, input from tracker_vsh on V_H = 3.4 V, TRK high,
*      tail boost on, decision node on hcmp
*   B  PKDET upward tracking, TRK low: 1 nA drawn from CT holds the charging diode in
*      conduction as V_H's steepest rise at 130 Hz does (0.49 V/ms on CT)
*   D  the same at 0.1 nA, a tenth of that slope, as near the peak
*   C  VMTH tracking: VSUP = VDD, input from vdiv on V_H = 2.7 V, HOLD low, no boost
* rshunt (10 Tohm on every node, 0.3 pA at most) lets the DC solver find the tracking
* state, which it misses from a cold start: CT's only DC path there is the charging diode.
* charging_drop_v (Z - CT) shows that B and D sit in that state.
.option rshunt=1e13

VDD  vdd  0 {vdd}
VDDA vdda 0 3.4
VHP  vh   0 3.4

* ---- A: PKDET lock -------------------------------------------------------------------------
IBA  iba 0 10n
RBA  iba 0 1g
XSHA vh vhsa vdda 0 iba tracker_vsh
XTRA vhsa fba cta zda vdd 0 acta acta iba vdda vdd 0 iba tracker
XHCA zda acta outa outba vdda vdd 0 iba hcmp
VACA fba cta DC 0 AC 1

* ---- B: PKDET upward tracking, 1 nA --------------------------------------------------------
IBB  ibb 0 10n
RBB  ibb 0 1g
XSHB vh vhsb vdda 0 ibb tracker_vsh
XTRB vhsb fbb ctb zdb 0 0 actb actb ibb vdda vdd 0 ibb tracker
XHCB zdb actb outb outbb vdda vdd 0 ibb hcmp
VACB fbb ctb DC 0 AC 1
ISB  ctb 0 1n

* ---- D: PKDET upward tracking, 0.1 nA ------------------------------------------------------
IBD  ibd 0 10n
RBD  ibd 0 1g
XSHD vh vhsd vdda 0 ibd tracker_vsh
XTRD vhsd fbd ctd zdd 0 0 actd actd ibd vdda vdd 0 ibd tracker
XHCD zdd actd outd outbd vdda vdd 0 ibd hcmp
VACD fbd ctd DC 0 AC 1
ISD  ctd 0 0.1n

* ---- C: VMTH tracking ----------------------------------------------------------------------
VHM  vhm0 0 2.7
RSM  vhm0 vhm 1k
XDV  vhm vdivm 0 vdiv
IBC  ibc 0 10n
RBC  ibc 0 1g
XTRC vdivm fbc ctc zdc vdd 0 actc 0 vdd vdd vdd 0 ibc tracker
XHCC zdc actc outc outbc vdd vdd 0 ibc hcmp
VACC fbc ctc DC 0 AC 1

* outputs loaded as in use
XLA la outba vdd 0 sg13g2_buf_1
XLB lb outbb vdd 0 sg13g2_buf_1
XLD ld outbd vdd 0 sg13g2_buf_1
XLC lc outc  vdd 0 sg13g2_buf_1

.control
set num_threads=1
op
print v(cta) v(vhsa) v(ctb) v(vhsb) v(ctd) v(vhsd) v(ctc) v(vdivm)
let charging_drop_v = v(xtrb.z) - v(ctb)
print charging_drop_v
let charging_drop_v = v(xtrd.z) - v(ctd)
print charging_drop_v

ac dec 20 0.1 100meg
let lga = -v(cta)/v(fba)
let lgb = -v(ctb)/v(fbb)
let lgd = -v(ctd)/v(fbd)
let lgc = -v(ctc)/v(fbc)
let ma = db(lga)
let mb = db(lgb)
let md = db(lgd)
let mc = db(lgc)
let pa = 180/pi*cph(lga)
let pb = 180/pi*cph(lgb)
let pd = 180/pi*cph(lgd)
let pc = 180/pi*cph(lgc)
meas ac fua WHEN ma=0 FALL=LAST
meas ac fub WHEN mb=0 FALL=LAST
meas ac fud WHEN md=0 FALL=LAST
meas ac fuc WHEN mc=0 FALL=LAST
meas ac pha FIND pa AT=fua
meas ac phb FIND pb AT=fub
meas ac phd FIND pd AT=fud
meas ac phc FIND pc AT=fuc

* one line a state: PKDET lock, PKDET tracking at 1 nA and 0.1 nA, VMTH tracking
let phase_margin_deg = 180 + pha
print phase_margin_deg
let phase_margin_deg = 180 + phb
print phase_margin_deg
let phase_margin_deg = 180 + phd
print phase_margin_deg
let phase_margin_deg = 180 + phc
print phase_margin_deg
let ugf_lock_hz = fua
let ugf_track_hz = fub
let ugf_track_slow_hz = fud
let ugf_vmth_hz = fuc
print ugf_lock_hz ugf_track_hz ugf_track_slow_hz ugf_vmth_hz
.endc
.end
