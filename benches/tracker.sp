tracker bench: loop stability of the voltage tracker with each of its loads
* The loop is cut at the amplifier's feedback input FB by a series test source between CT and
* FB (0 V DC, so the closed loop sets the DC point): the impedance behind it (C_T = 2 pF) is
* 40 times lower than ahead of it (the input gate, ~50 fF), so loop gain = -v(ct)/v(fb).
* PKDET load: VSUP = V_DDA = 3.4 V, input from tracker_vsh on V_H = 3.4 V, decision node on
* hcmp; reset state (TRK high, follows both ways). The upward-tracking state (charging diode
* in the loop) does not reach a DC point in the same deck as the others: not judged here.
* VMTH load: VSUP = VDD, input from vdiv on V_H = 2.7 V, decision node on hcmp, tracking state
* (HOLD low). Bias block: 10 nA sink || 1 Gohm for each copy.
* Printed: phase_margin_deg once per load (PKDET first, VMTH second) and the unity-gain
* frequencies.
VDD vdd 0 {vdd}
VDDA vdda 0 3.4
VHP vh 0 3.4
* --- PKDET load, reset state
IBA iba 0 10n
RBA iba 0 1g
XSHA vh vhsa vdda 0 iba tracker_vsh
XTRA vhsa fba cta zda vdd 0 acta vdda vdd 0 iba tracker
XHCA zda acta outa outba vdda vdd 0 iba hcmp
VACA fba cta DC 0 AC 1
* --- VMTH load, tracking state
VHM vhm0 0 2.7
RSM vhm0 vhm 1k
XDV vhm vdivm 0 vdiv
IBC ibc 0 10n
RBC ibc 0 1g
XTRC vdivm fbc ctc zdc vdd 0 actc vdd vdd 0 ibc tracker
XHCC zdc actc outc outbc vdd vdd 0 ibc hcmp
VACC fbc ctc DC 0 AC 1
* outputs loaded as in use
XLA la outba vdd 0 sg13g2_buf_1
XLC lc outc vdd 0 sg13g2_buf_1
.control
set num_threads=1
op
print v(cta) v(vhsa) v(ctc) v(vdivm)
ac dec 20 0.1 100meg
let lga = -v(cta)/v(fba)
let lgc = -v(ctc)/v(fbc)
let ma = db(lga)
let mc = db(lgc)
let pa = 180/pi*cph(lga)
let pc = 180/pi*cph(lgc)
meas ac fua WHEN ma=0 FALL=LAST
meas ac fuc WHEN mc=0 FALL=LAST
meas ac pha FIND pa AT=fua
meas ac phc FIND pc AT=fuc
let pm_pkdet_reset = 180 + pha
let pm_vmth = 180 + phc
let phase_margin_deg = pm_pkdet_reset
print phase_margin_deg
let phase_margin_deg = pm_vmth
print phase_margin_deg
let ugf_pkdet_hz = fua
let ugf_vmth_hz = fuc
print ugf_pkdet_hz ugf_vmth_hz
.endc
.end
