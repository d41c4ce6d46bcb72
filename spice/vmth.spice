* ------------------------------------------------------------------------------------------
* vmth.spice  V_m track-and-hold with its comparator
* ------------------------------------------------------------------------------------------
.subckt vmth VDIV XFER HOLD VDD VSS IB
* HOLD low follows V_DIV both ways; HOLD high holds V_m and compares V_DIV with it, so the
* tracker's own offset cancels. KICK grounded: the held value takes no arming step. IBST on
* VDD: no tail boost.
XTR VDIV CT CT ZD VDD HOLD ACT VSS VDD VDD VDD VSS IB tracker
XHC ZD ACT XFER NC_OUTB VDD VDD VSS IB hcmp
.ends vmth
