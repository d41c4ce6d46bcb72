# Whole circuit: DCDC_EN rose 18 us after SYN instead of a quarter period

**Seen:** bench system, tt, the first whole-circuit run to reach half period 3: DCDC_EN rose
at 7.873 ms, 18 us after SYN2, and stayed high; five transfers followed in that half period.
With C1 and C3 saved: C1 charged to 0.479 V over half period 2 (as designed: 0.50 V) and fell
to 0 within SYN2, so the ramp met an empty reference at once.

**Cause:** the generator clears C1 on SYN and CH1 (cells/htgen.sch), and its own bench moves
CH1, CH2 and REF2 with SYN's rising edge, as the architecture's refresh order reads (C1 from
SYN 8k+1 to 8k+2). The sequencer moved its count, and with it CH1, CH2 and REF2, when SYNC
ended, so CH1 was still high through the whole SYN that ends C1's refresh, and C1 was cleared
at the moment it should have become the reference. The directed cases checked the selects
only well after SYN.

**Fix:** rtl/seq.sv moves the count one clock before SYN rises (in SETTLE), so the selects of
the coming half period stand for the whole SYN pulse and never change next to it; run_en now
starts at count 2 (the same SYN2). A new directed case, selects_still_during_syn, compares the
selects read during SYN with those of the half period after it: it fails on the earlier RTL
(3 mismatches) and passes on the new one.

The circuit figures in this note come from the whole-circuit run it names, on the schematic (no
block is drawn yet); the directed cases run on the RTL in Icarus.
