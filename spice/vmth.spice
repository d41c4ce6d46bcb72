* vmth: V_m track-and-hold with its comparator (architecture, sections 4 and 5).
* HOLD low: the tracker follows V_DIV both ways. HOLD high: it holds V_m and its own
* amplifier compares V_DIV with the held value (its offset cancels); hcmp squares it.
* Ports: VDIV  V_H / 8 from vdiv (0.29 to 0.39 V near the peak)
*        XFER  VDD logic out: high while HOLD and V_DIV > held V_m + hysteresis
*        HOLD  VDD logic in: high = hold V_m (raised with DCDC_EN)
*        VDD   supply (1.08 to 1.32 V);  VSS ground
*        IB    bias: the bias block sinks 10 nA
.subckt vmth VDIV XFER HOLD VDD VSS IB
XTR VDIV CT CT ZD VDD HOLD ACT VDD VDD VSS IB tracker
XHC ZD ACT XFER NC_OUTB VDD VDD VSS IB hcmp
.ends vmth
