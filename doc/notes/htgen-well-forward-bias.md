# htgen: hold capacitors drained through forward-biased wells at ff_hot

**Seen:** bench `htgen`, corner ff_hot. The first refresh of C1 reached only 0.536 V (0.556 V
expected), C2 lost 103 mV over seven half periods of hold, and duty_pct drifted from 52 % to
58 %. tt and ss_cold looked right.

**Cause:** two hv PMOS switches had their n-well on a node that sits below the held 0.5 V.
- The steering switches (branch output to C1 or C2) had the well on the branch output. While a
  branch dumps its current to VSS, that node stands at the dump device's V_SG: 0.19 V at
  ff_hot. The held capacitor's p+ diffusion was then forward-biased by 0.3 V against the well,
  which leaked several pA at 70 C.
- The reference-select PMOS had its well on VREF. Before C2 is first charged, VREF follows the
  empty C2 (0 V) while C1 charges to 0.5 V, so C1's diffusion forward-biased into that well
  (nA at 70 C).

At 27 C and below, these diode currents are a thousand times smaller, so only the hot fast
corner showed them.

**Fix:** the steering PMOS now has its well on the capacitor side. While it charges, its
source-well diode carries only branch current into the same capacitor. While it holds, the well
is at the held voltage. The select switch is now a transmission gate whose PMOS well is on VDD.
Its NMOS (V_GS = VDD - V_A) does the conducting. After the fix, ff_hot gives 49.4 % and a hold
change of -1.0 mV over seven half periods.
