# Sequencer leakage far above its budget at the fast corners

**Seen:** bench seq_energy (schematic, the synthesised cells on transistors, 28 flops and 30
port buffers, clock stopped, sequencer in BLANK) gives a VDD current of 30.1 nA at tt,
2.41 nA at ss_cold, 12.6 nA at ss_hot, 77.8 nA at ff_cold and 991 nA at ff_hot. The budget
for the sequencer's leakage is 50 nA.

**Cause:** subthreshold leakage of the kit's low-voltage cells, the only logic cells it has.
The typical Liberty gives 34.8 nW for the same netlist (29 nA at 1.2 V), and the fast Liberty
(1.32 V, -40 C) 76.3 nW, so the transistor figures follow the kit. At ff_hot the 198 cells
leak about 5 nA each on average. In the typical Liberty the 28 flops carry 41 % of the
leakage, the 30 port buffers 13 % and the rest of the logic 46 %.

**Fix:** none yet. The control-power row holds at tt (36 nW of leakage), but at ff_hot the
sequencer alone draws about 1.3 uW from VDD between events, which the net-power row at that
corner must carry. Ways out, each a change of the design: fewer flops (the 6-bit timer and
the nine synchroniser stages are most of them), the sequencer's supply gated off between
events with the few bits that must survive (count, pol, run_en, armed) kept in a retention
latch, or its VDD taken from a lower rail while the clock is stopped.
