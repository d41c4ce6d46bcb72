* ------------------------------------------------------------------------------------------
* vmth: V_m track-and-hold with its comparator
* ------------------------------------------------------------------------------------------
* HOLD low: the tracker follows V_DIV both ways. HOLD high: it holds V_m and its own
* amplifier compares V_DIV with the held value (its offset cancels); hcmp squares it to
* XFER. KICK is grounded (the held value takes no arming step) and IBST is tied to VDD
* (no tail boost).
.subckt vmth VDIV XFER HOLD VDD VSS IB
XTR VDIV CT CT ZD VDD HOLD ACT VSS VDD VDD VDD VSS IB tracker
XHC ZD ACT XFER NC_OUTB VDD VDD VSS IB hcmp
.ends vmth
