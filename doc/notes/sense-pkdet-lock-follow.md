# Peak detector: the lock did not follow a transfer's drop

**Seen in:** benches/pkdet.sp at tt, first cut of the arming step (a 4 nA tail). After a
0.26 V energize step on V_H and the 18 us lock that covers the transfer and its blanking,
CT was still ~0.2 V above V_H's level. PEAK then needed a rise of that much plus the
arming step, while V_H rises only 80 to 200 mV after the last transfer of a half period.

**Cause.** In the lock the OTA slews C_T with its tail current: 4 nA into 2.1 pF is 2 mV/us,
so a 0.22 V drop of the shifted V_H takes over 100 us.

**Fix.** A tail boost during the lock only: a 12/4 um PMOS copy of the bias diode (~60 nA)
joins the tail through a switch gated by RSB_H, so it opens with the reset PMOS. A 6/4 um
boost was tried first and left CT 6 mV above V_H at tt and 14 mV at ss_hot at the release.
With 12/4 um the error is under 0.3 mV at every corner. The mirrors scale with the tail, so
the lock draws ~235 nA from V_DDA against ~35 nA while tracking (bench pkdet, schematic).
Locks take about 80 us of each 3.85 ms half period, about 4 nA on average. The loop's phase
margin in the lock is 75.6 to 79.9 deg (bench tracker). The V_m track-and-hold ties the
boost's gate (IBST) to its supply, so it has no boost.
