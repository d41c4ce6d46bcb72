Design review of the architecture
=================================

The findings of the review of the architecture (DR-1 to DR-12), of a second reading of the
plan (R2-1 to R2-4), of the second round after the first whole-circuit runs (DR-13 to DR-22)
and of the third round after the first runs at every corner (DR-23 to DR-29), each with the
fix that the design carries and the test or run in this project that covers it. "Runs" names a bench of signoff/himmel_flip.toml; where that bench does
not run yet the row says so, and the row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - PKDET on V_H/8 with a 4 mV trip flips 0.30 rad late; MPPT falls to 86-93 % and peak
       V_PT nears 3.35 V
     - blocks MPPT and peak rows
     - PKDET reads V_H in the V_DDA domain through a level-shifting follower; the tracker's own
       amplifier decides, so its offset cancels; trip <= 3 mV on V_PT
     - bench ``pkdet`` (own row pkdet_trip, max 3 mV); ``system`` prints flip_lag_deg (does not
       run yet)
   * - DR-2
     - a plain cross-coupled V_DDA selector stops conducting when V_H and VS are within
       abs(V_tp); V_DDA droops ~1 V
     - breaks the circuit
     - comparator-driven selector: one latch drives both switches, set by two comparators
       with +-15 mV hysteresis; V_H switch held open while A is closed; 120 pF HV MOS decap.
       The latch turns over in microseconds (weak devices, 1 pF a side): a latch that flipped
       in nanoseconds stopped the whole-circuit run (doc/notes/system-maxsel-stop.md)
     - bench ``maxsel`` (margin -0.052 V at 130 Hz: met; -0.307 V on the 100-times-faster
       ramp and droop 0.356 V: missed, the droop is the flip switches' gate charge above the
       DR-12 budget); ``system`` own row vdda_margin (-0.46 V at A's opening edge of an
       energize, tt, outside CI: missed)
   * - DR-3
     - ZCD enabled with A sees LX at its tripped level; BP is held open by a level clear and
       the current runs in the body diode
     - blocks transfer efficiency
     - ZCD behind HV pass devices gated by the B switch; the sequencer arms on LX read below 0
       after B closed and ends B on the comparator's rising edge
     - bench ``zcd`` (delay 11.9 ns at tt, 22.4 ns at ss_cold; offset; arming);
       transfer_efficiency row in ``system`` (does not run yet)
   * - DR-4
     - a slow divider gives a false peak after each transfer: a flip T/4 into every half
       period
     - breaks the circuit
     - PKDET off the divider; divider compensated with MIM 7 : 1; PKDET locked during A and B
       and blanked 64 clocks after B and after SYN; XFER read only after the blanking
     - bench ``vdiv`` (settling, flatness); ``system`` own row flips_per_half (does not run
       yet)
   * - DR-5
     - transfers on XFER's edge: with EW = 0 the step is under the hysteresis and V_PT climbs
     - breaks the device rating
     - transfers are level-triggered in rtl/seq.sv (another starts while XFER is high and
       none runs after the blanking)
     - abuse run over EW 0 to 7 (not built; signoff/pending)
   * - DR-6
     - no voltage limit when the clock is missing or the generator sticks: V_PT reaches 3.4 to
       3.8 V
     - breaks the device rating in faults
     - OVP crowbar (not built; see R2-4 for its reference)
     - OVP bench and abuse runs (not built; signoff/pending)
   * - DR-7
     - FW 13 to 15 outlast the damped half period; the current has reversed when A opens
     - breaks the circuit
     - B timeout after 16 clocks; ZCD arming rules. The catch after a flip closes the B of
       the flip's own current direction on the same edge as A opens, which is right for
       FW <= 12 only (R2-2)
     - abuse run over FW 0 to 15 (not built; signoff/pending)
   * - DR-8
     - a 20 ns dead time slews LX to the TG well diode; RST_N mid-flip opens A on 24 mA
     - device over rating
     - break-before-make of 3.3 ns set in the drivers (turn-off 1 ns, turn-on delayed); 16 pF
       MIM across LX; a reset that finds A closed passes through the catch state
     - bench ``ls`` (bbm_gap_ns); ``system`` own rows max_node and min_node (does not run
       yet); abuse run reset mid-flip (not built)
   * - DR-9
     - the count starts mid half period: the first references hold half the charge and net
       power falls 13-20 %
     - blocks model agreement
     - the count is the number of SYNs since reset; C1 charges from SYN1 to SYN2; DCDC_EN
       first rises in half period 3; the bench releases reset at phase 0 of the PT current
     - ``system`` own row first_dcdc_half (does not run yet); bench ``htgen`` runs the same
       refresh pattern from reset
   * - DR-10
     - the eta_F window used the high-Q formula; TGs are weakest at mid-swing: eta ~0.69 at
       ss_hot
     - blocks flip efficiency at ss_hot
     - rppd carries most of the loop (5.0 ohm a side); TG R_on specified at mid-swing
     - bench ``tg`` (R_on at 0.3, 1.35, 2.4 V and loop_r_ohm); ``pwrstage`` flip_eff (0.688
       at ss_hot in the first cut: missed)
   * - DR-11
     - a transistor-level sequencer makes ``system`` ~20 min a run
     - breaks CI time
     - clock only on request; sequencer of 27 flip-flops; measured cost is far above the
       plan (doc/notes/system-cpu.md)
     - CPU of ``system`` per corner (not yet measured: it does not run yet)
   * - DR-12
     - the V_DDA decap was left out of the area budget
     - degrades margin
     - 120 pF HV MOS decap (25,800 um^2, over the plan's 15,000)
     - bench ``maxsel`` droop per edge; layout area when drawn
   * - DR-13
     - the sequencer as ~1,000 PSP transistors costs ~72 ms a time point and stops ngspice;
       co-simulated through d_cosim it prints "time reversal" errors that void a run
     - breaks CI and the main row
     - in ``system`` the synthesised netlist runs as XSPICE gates (tools/netlist2xspice.py)
       behind the kit's port cells on transistors; the host clock is a gated digital source;
       the sequencer's energy per clock edge and leakage come from its transistors in the same
       bench (benches/seq_energy.sp, run by benches/system.py)
     - ``make seq-equivalence`` (XSPICE view against the RTL); ``system`` at five corners in
       ``signoff run`` with CPU per corner (README); ``ctrl_power_uw`` says its parts
   * - DR-14
     - after each flip a B phase closed with no current to catch: ~2 uW lost and a 6.8 V ring
       on LX that held ngspice at 5 ns steps
     - breaks net power and CI time
     - LX park (drv_n): both LX ground switches closed whenever A and both B phases are open;
       no B phase after a flip (rtl/seq.sv); separate NMOS and PMOS drive on each B side
     - bench ``pwrstage`` prints lx_ring_v after the flip into the park; ``system`` own row
       lx_ring (at most 0.3 V)
   * - DR-15
     - no operating point; a ``uic`` start left PT's common mode near 2 V and PKDET fired on
       V_H's decay (8 flips in the first half period)
     - breaks start-up
     - power-up from VDD = 0 with RST_N low and C_S charged (``uic``); SP, SN and the park
       closed from the start (vddok); PKDET armed only after V_H has risen by its arming margin
     - ``system`` starts from the ramp, own rows pt_reset and flips_per_half (every half period
       from the release); bench ``pkdet`` rows pkdet_arm_margin, pkdet_no_arm_flat,
       pkdet_no_arm_falling
   * - DR-16
     - the tracker's loop judged only in its reset state
     - stability not shown
     - the tracker bench runs each state in use, PKDET's upward tracking included
     - bench ``tracker``: phase_margin_deg for every state; own row tracker_tracking_state
       shows that state was reached
   * - DR-17
     - flip efficiency 0.728 at tt and 0.688 at ss_hot on the power stage alone; V_DDA droop
       0.33 V on A's opening edge
     - breaks a row at a corner
     - not fixed yet: at ss_hot the stage gives 0.697 with its loop at 20.0 ohm, inside the
       window that should give 0.72 (cause not analysed)
     - flip_efficiency and vdda_margin at five corners in ``system``; bench ``pwrstage`` own
       row stage_flip_efficiency; open in signoff/pending
   * - DR-18
     - a reset mid-flip opened A on 24 mA with a 5 ns gap: LX past its rating
     - breaks max_node_v in abuse
     - the flip finishes its count on a reset (rtl/seq.sv); the park closes as soon as A is
       sensed open (AOFF, two gates, drv_n)
     - bench ``ls``, own row park_gap (0.1 to 1.5 ns) at every corner; the abuse runs over FW
       and reset mid-flip are not built (signoff/pending)
   * - DR-19
     - at power-up the level shifters start at random and PSW_BP with the LX_N park can short
       V_S
     - breaks the circuit
     - vddok holds A and both output PMOS open and SP, SN and the park closed until VDD is good,
       and forces each level shifter into its reset state; the drivers' interlocks keep every
       PMOS and NMOS pair on a node from closing together in any state
     - bench ``powerup`` (every shifter started in its worst state, V_S 3.0 V): own rows
       powerup_a_open, powerup_pmos_open, and ics_max_ma printed
   * - DR-20
     - at the end of B the output PMOS and the park NMOS overlapped ~2 ns
     - breaks transfer efficiency
     - a side's park closes only once its PMOS is sensed open (POFF, drv_p), ~2 ns later
     - bench ``ls``, own row pmos_park_gap (1 to 5 ns) at every corner; transfer_eff_pct in
       ``system``
   * - DR-21
     - the CPU budget of ``system`` closes only at the best measured rate
     - breaks CI time
     - one whole-circuit run a corner, with the model's comparison to come inside it; points a
       microsecond measured by phase (doc/notes/system-cpu.md); a step guard of 100 ns while a
       slow comparator decides (tools/step_guard.py), so that ngspice passes the decisions
     - ``system`` CPU per corner in the README; model_agreement stays pending (not built)
   * - DR-22
     - a pause in the vibration, or a V_H rise under the arming margin, stalls the circuit
     - breaks the circuit after a pause
     - PKDET armed once a half period after SYN's blanking (pkdet, rtl/seq.sv); the pause
       timeout is not built
     - bench ``pkdet`` arming rows; the abuse run with a 5 ms pause is not built
       (signoff/pending)
   * - DR-23
     - B ended only on a ZCD edge seen after its arming clock (0.5 to 0.75 us after B
       closed): a current that reached zero earlier (low V_OC, high V_S) ran B to its 4 us
       time-out, ~150 nJ lost a transfer
     - breaks the stretch row
     - rtl/seq.sv: B armed from its first clock (0.25 us); ``hit`` set clock-free on the ZCD
       once armed, a ZCD already high at the arming included, and synchronised to end the state
     - tb/seq_cases.sv in Icarus: zero current at 0.15, 0.3, 0.5 and 0.7 us after B closes;
       bench ``zcd`` own row zcd_armed_low (output low 0.25 to 0.85 us after its enable);
       ``system`` at the stretch point (V_OC 0.4 V)
   * - DR-24
     - every transfer's lock disarmed PKDET and lifted the tracker again: at EW 0 V_H never
       rose by the margin between transfers and the half period ended with no flip
     - breaks the circuit at EW 0 and at some operating points
     - rtl/seq.sv: output KEEP from the first transfer to SYNC; pkdet: KICK = ACT xor KEEP,
       so the tracker's step turns over at a transfer's release and PEAK falls (arms) as soon
       as the tracker has settled, with no climb of V_H needed (doc/notes/sense-pkdet-once.md)
     - tb/seq_cases.sv: three transfers at EW 0 then one flip at the crest, a crest just after a
       transfer; bench ``pkdet`` copy B: own row pkdet_rearm (V_H's rise until PEAK arms after a
       transfer, at most 8 mV) and the trip after it (pkdet_trip); the whole circuit at EW 0
       stops at 9.995 ms (signoff/pending)
   * - DR-25
     - at V_S 1.5 V and V_OC 0.4 V the flip switches' gates see ~0.75 V of drive at the
       flip's mid-swing: the flip does not invert
     - breaks a corner of the V_OC and V_S range
     - not built: A's gates from a rail of at least ~2.2 V (bootstrap or charge pump)
     - signoff/pending (flip_drive_low_vs)
   * - DR-26
     - the sequencer's flops had no power-on reset and could start in BOOST
     - breaks some power-ups
     - rtl/seq.sv: POR_N resets every flop asynchronously; cell por_shift brings VDD-good
       down to VDD (pwrstage port POR_N); RST_N stays synchronous
     - tb/seq_cases.sv: power-up from each of the nine state codes and an unused one with the
       clock stopped; bench ``powerup`` prints vdd_at_por_v; the power-up with the sequencer
       on transistors started in BOOST is not built (signoff/pending)
   * - DR-27
     - ``system`` gave no figure in CI: time-outs, windows of the step guard that held a node
       resting at VDD = 1.08 V, and 'timestep too small' at ff_hot and ff_cold
     - breaks CI and every whole-circuit row
     - the guard's windows follow the corner's supplies; the polarity comparator's output no
       longer drifts mid-rail after reset (MLK); the bench prints its progress
     - ``system`` at five corners and the stretch point in ``signoff run``, CPU per corner in the
       README; the 20-minute goal in signoff/pending while missed
   * - DR-28
     - after an energize that left V_H under V_S the selector still held V_H's side, so V_DDA
       sat below V_S when HOLD let go
     - breaks the row vdda_margin at every corner
     - not fixed: a first attempt (V_DDA held on V_S until the comparator has seen V_H above
       V_S again) brought V_DDA back to V_S in ~0.1 us instead of ~1.3 us, but the drivers'
       gate charge still drooped the decap by ~0.4 V at A's opening
       (doc/notes/pwr-maxsel-vh-seen.md)
     - ``system`` own row vdda_margin at five corners; bench ``maxsel`` own rows
       vdda_margin_stage and vdda_droop in ``signoff run``; open in signoff/pending
   * - DR-29
     - the benches covering DR-2, DR-3, DR-4 and DR-10 were not run by ``signoff run``
     - coverage not shown in CI
     - own rows on the ZCD's delay, offset and settling, the divider's flatness and settling,
       the TG's on-resistance and the flip loop, the stage's flip and transfer efficiency,
       VMTH's offset and hysteresis, PNCMP's decision and the bias currents; benches ``ls`` and
       ``pwrstage`` start from VDD = 0
     - ``signoff run`` runs each at five corners (doc/notes/cover-block-rows.md)
   * - R2-1
     - a half period that ends without a transfer leaves the tracker unable to resume (V_PT
       near 2.5 V after a pause)
     - breaks harvesting until reset
     - rtl/seq.sv: PEAK after a half period with DCDC_EN and no transfer enters RESET (both
       terminals grounded, C1 C2 C3 and the count cleared) and reruns the start-up
     - tb/seq_cases.sv in Icarus (tests/test_seq_cases.py: no_transfer_half_resets,
       restart_clears_count), on the RTL only
   * - R2-2
     - the catch after a flip leaves L's current with no path while ZCD picks a side; 23 mA
       in a 50 ns gap moves LX 19 V
     - device over rating
     - partly: the catch closes the flip's own B on the same edge as A opens, with the
       drivers' break-before-make; a reversed current (FW > 12) still takes the wrong side
     - open; abuse run over FW and reset mid-flip (not built; signoff/pending)
   * - R2-3
     - ZCD misses its arming: B connects V_S to ground through L until the timeout
     - wastes ~300 nJ a miss
     - rtl/seq.sv: B armed from its first clock, and a ZCD already high at the arming ends B
       at once (DR-23)
     - tb/seq_cases.sv in Icarus (missed_arming_ends_b_early), on the RTL only; a circuit run at
       EW = 0 with the worst offset is not built (signoff/pending)
   * - R2-4
     - OVP's trip of IBIAS x rppd moves +-10 % with the resistor and can crowbar normal
       operation
     - breaks harvesting at a corner
     - OVP must take a reference that does not follow resistor process (e.g. an HBT bandgap),
       budgeted with divider and comparator offset inside 3.3 to 3.9 V
     - OVP (not built; signoff/pending)
