# Divider: a 14 % dip near 10 kHz and a 150 us tail

**Seen in:** benches/vdiv.sp at tt (first cut, all rhigh bodies on ground):
vdiv_flat_pct = 14.5, vdiv_settle_us = 148 after the 0.26 V step on V_H.

**Cause.** Each 5 Mohm rhigh unit has ~80 fF to its body. Seven units on top put ~0.5 pF
along the top string: between the resistive and the capacitive regime the string's own
capacitance to ground lowers the ratio, and after a step V_DIV creeps back with the
string's time constant. The 7 : 1 MIM compensation alone is only three times that parasitic.

**Fix.** Units 5 and 6 of the top string (counted from V_H) sit in an n-well tied to V_H.
To first order, the current the string loses to ground is then returned from V_H (weights
(1 - f) of the units' positions: 9/16 + 11/16 against the string's 329/256). Ratio within
+-2 % to 1 MHz, and the step settles to 0.5 mV within its own 1 us edge. The layout must
draw those two units over an n-well with a V_H tap.
