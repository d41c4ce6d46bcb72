* pkdet: peak detector on V_H, V_DDA domain (architecture, sections 4 and 5; design review
* DR-1). V_H is shifted down one V_GS (tracker_vsh), followed upward by the tracker, and the
* tracker's own amplifier decides when V_H turns down (its offset cancels); hcmp squares
* the decision to VDD logic.
* Ports: VH    max(PT_P, PT_N), 0 to 3.3 V
*        PEAK  VDD logic out: rises when V_H turns down after a rise (held low while TRK)
*        TRK   VDD logic in: high = lock (tracker follows V_H both ways, PEAK low)
*        VDDA  max(V_H, V_S), 1.5 to 3.6 V;  VDD control supply;  VSS ground
*        IB    bias: the bias block sinks 10 nA
.subckt pkdet VH PEAK TRK VDDA VDD VSS IB
XSH VH VHS VDDA VSS IB tracker_vsh
XTR VHS CT CT ZD TRK VSS ACT VDDA VDD VSS IB tracker
XHC ZD ACT NC_OUT PEAK VDDA VDD VSS IB hcmp
.ends pkdet
