# Level shifter: break-before-make gap too long

What failed: bench ls, tt: bbm_gap_ns = 11.7 (limit 1 to 5), on-edge delay 14 ns.
Cause: the on-edge delay chain (two 1 um / 4 um HV inverters) was loaded with two 0.1 pF
MOS capacitors; each stage took ~6 ns instead of the ~1.5 ns estimated (HV devices at
1 um / 4 um give far less current than the hand estimate).
Fix: no extra capacitors and 3 um channels: gap 3.3 ns, delay 6.3 ns at tt.
