# Peak detector: the decision came 200 us late

**Seen in:** benches/pkdet.sp at tt (first cut): PEAK never rose within 200 us of the peak of
V_H, so trip_mv was not measured (far more than 3 mV).

**Cause.** The first cut decided on the tracker's charging node Z. While tracking, Z sits one
diode drop above CT (about 2.9 V at V_H = 3.4 V), and the first hcmp stage tripped at an NMOS
V_GS (about 0.45 V above ground): Z had to fall 2.4 V, carrying ~20 fF, on the OTA's
reversed current gm x (V_H drop), only a few pA in the first tens of us after the turn
(charge needed grows as t^3, so ~250 us).

**Fix.** A third output branch of the OTA (ZD: the same source and sink copies, no capacitor
and no diode) rests near VSUP while the OTA charges C_T and falls as soon as the OTA's
current reverses; hcmp's input is now a small PMOS from VSUP that trips ~0.5 V below it,
current-limited to 5 nA. About 4 fF and 0.5 V remain to move: trip 0.9 mV at tt (1.5 mV at
ss_cold, 0.35 mV at ff_hot), the offset still cancels (same amplifier tracks and decides).
