# Supply selector: V_DDA followed V_H down during a flip; a slip in the VS switch's polarity

1. What failed: bench pwrstage (flip copy), tt. With the comparator-driven V_H switch closed
   (V_H > VS at the flip's start), V_DDA followed V_H down as PT_P swung from 2.7 V towards
   0: the nA comparator takes ~2 us to change its mind, and the V_H switch conducts both ways.
   V_DDA fell to ~2.0 V, into the transducer.
   Fix: a HOLD input (the A driver's early level) opens the V_H switch while A is closed;
   the decap holds V_DDA meanwhile. HOLD acts ~30 ns after A rises, so that the flip
   switches' turn-on gate charge still comes through V_H.

2. Tried and dropped: handing V_DDA to VS during HOLD (the gate charge then does not come
   out of the floating transducer). It works at V_S = 2.5 V (flip_eff 0.735 at tt) but at
   V_S = 1.5 V the flip switches' NMOS gates would sit at 1.5 V, below what the 1.35 V
   mid-swing needs. Kept: hold on the decap, VS switch under the comparator only.

3. What failed: the same bench, tt: V_PT fell from 2.7 V to 2.53 V before any switch moved.
   Cause: after a rewrite the VS switch's gate was driven by the inverse of the comparator's
   "V_H > VS" output, so both selector switches were closed and C_P drained into VS through
   V_H and V_DDA. Fix: VS switch gate = NOT(O4), i.e. closed only when VS > V_H.

4. What failed: bench maxsel (margin part), tt: vdda_margin_v = -0.39 V. As PT_P ramped to
   2.9 V with VS = 2.5 V, V_DDA stayed at VS: the comparator never chose V_H.
   Cause: the comparator was an NMOS differential pair with a PMOS mirror load, all between
   V_DDA and ground, with both inputs (V_H, VS) at the top rail. The pair's drains sit one
   PMOS V_sg below V_DDA and its sources one (body-affected) NMOS V_gs below the inputs:
   about zero V_ds, no gain.
   Fix: a common-gate comparator: V_H and VS drive the sources of two matched PMOS that
   share a gate node set by the VS side's diode connection; 5 nA sinks in each branch.

5. Open: bench maxsel, tt. (a) Droop 0.37 V (limit 0.2 V) on the edge where A opens and
   BP closes, even with the decap raised from 80 to 120 pF: V_DDA, held since A closed, first
   drops to V_H (which has fallen 0.26 V in the energize) and the flip switches' PMOS gates
   (~17 pC) are then pulled up within ~1 ns. (b) For ~0.5 us after that edge V_DDA sits at
   2.2 V, below both V_H and VS: the comparator is mid-transition (V_H and VS 60 mV apart,
   OC slewing at 5 nA), its two outputs are both near mid-level and both selector switches
   are open. (c) Margin -0.16 V while PT_N falls at 58 mV/us (100x the real slope): the
   comparator's ~3 us lag. Next steps: derive both selector gates from one latch so one is
   always closed; a small hysteresis; re-measure the droop. Done: see pwr-maxsel-latch.md.
