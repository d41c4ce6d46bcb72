* ------------------------------------------------------------------------------------------
* pkdet: peak detector on V_H, V_DDA domain
* ------------------------------------------------------------------------------------------
* V_H is shifted down one V_GS (tracker_vsh) and followed upward by the tracker, whose own
* amplifier decides when V_H turns down; hcmp squares ZD to VDD logic (PEAK = ACT and ZD low).
* While TRK is high the tracker follows V_H both ways with its tail boosted, and PEAK is low.
* When TRK falls, ACT lifts CT through C_K by 17 to 21 mV (20 to 25 mV on V_H), so PEAK
* rises at once and falls only after V_H has risen past that; it rises again when V_H turns
* down. A V_H that stays flat or falls after the release gives PEAK no falling edge. TRK's
* own rise pulls a high PEAK low, so only falls while TRK is low mean an armed detector.
.subckt pkdet VH PEAK TRK VDDA VDD VSS IB
XSH VH  VHS VDDA VSS IB tracker_vsh
XTR VHS CT  CT   ZD  TRK VSS ACT ACT IB VDDA VDD VSS IB tracker
XHC ZD  ACT NC_OUT PEAK VDDA VDD VSS IB hcmp

* wire load estimate
CWVHS VHS VSS 2f
.ends pkdet
