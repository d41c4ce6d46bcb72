* ------------------------------------------------------------------------------------------
* pkdet.spice  peak detector on V_H, V_DDA domain
* ------------------------------------------------------------------------------------------
.subckt pkdet VH PEAK TRK KEEP VDDA VDD VSS IB
* V_H one V_GS down, into the tracker's input range
XSH VH  VHS VDDA VSS IB tracker_vsh

* The tracker follows V_H both ways with its tail boosted while TRK is high. When TRK falls,
* KICK lifts CT through C_K by 17 to 21 mV (20 to 25 mV on V_H), so PEAK rises at once and
* falls only once V_H has risen past that: a V_H that stays flat or falls after the release
* gives PEAK no falling edge, and only a fall while TRK is low arms the detector.
* KEEP (high from a transfer to the flip) turns the step over at each transfer's release: CT
* starts 17 to 21 mV under V_H, so PEAK, high from the release, falls as soon as the tracker has
* settled, however little V_H climbs, and rises again at the peak. The step down also covers
* the few mV by which the lock may leave CT above V_H after the energize's drop.
XTR VHS CT  CT   ZD  TRK VSS ACT KICK IB VDDA VDD VSS IB tracker
* KICK = ACT xor KEEP; while TRK is high CT is tied to V_H, so an edge of KICK there moves nothing
XKO KICK ACT KEEP VDD VSS sg13g2_xor2_1

* squares ZD to VDD logic: PEAK = ACT and ZD low
XHC ZD  ACT NC_OUT PEAK VDDA VDD VSS IB hcmp

* wire load estimate
CWVHS VHS VSS 2f
.ends pkdet
