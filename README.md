# himmel-flip

A bias-flip piezoelectric rectifier with half-duty-cycle maximum power point tracking, on IHP
SG13G2: the energy-harvesting front end of a wearable sensor chip. From a 23 nF transducer
vibrating at 130 Hz with 0.7 V open-circuit amplitude it is to deliver at least 6 uW net into
the storage capacitor (V_S 1.5 to 3.0 V), with a 1.2 V +-10 % control supply, -20 to 70 C.

Rectification and tracking happen in one stage: an inductive dc-dc transfer empties the
transducer into V_S while DCDC_EN is high, and a half-time generator raises DCDC_EN a quarter
period after each flip, so that the transducer voltage is held at its optimum (reference: "A
Self-Regulating Bias-Flip Rectifier for Piezoelectric Energy Harvesting", IEEE Transactions
on Power Electronics 41(4), 2025, sections II to V).

**Status: every block on transistors; the whole circuit runs from power-up through six cycles
at tt, ss_cold and ff_cold and at the stretch point, and stops before the end at ss_hot and
ff_hot.** The sequencer runs in the whole-circuit bench as XSPICE gates of its synthesised
netlist behind the kit's port cells on transistors, the LX nodes are parked between switch
phases, and a VDD-good detector holds the drivers safe while VDD rises. The V_DDA selector
turns over slowly by design, and the bench holds the time step to 100 ns while a slow
comparator decides (tools/step_guard.py, windows that follow each corner's supplies). The
circuit powers up, flips once in every half period, and from half period 3 on makes three
transfers a half period with DCDC_EN high from a quarter period after each flip; at tt it
delivers 8.73 uW net into C_S (control power, the sequencer's share included, 0.32 uW). At
ss_hot and ff_hot ngspice stops with 'timestep too small' at a comparator's decision, a
different one with each change tried (doc/notes/system-corner-stops.md), and a whole run
takes 28 to 37 minutes of CPU a corner in CI against the architecture's goal of 20
(doc/notes/system-cpu.md). Every row not met stands in signoff/pending with its best figure,
and `signoff run` ends SIGNOFF OPEN.

## Block diagram

```
 PT_P --+-- rppd - TG_A --+-- LX_P --[ L 220u ]-- LX_N --+-- TG_A - rppd --+-- PT_N
 (C_P   +- NSW_SN (to 0)  +- NSW_BP (to 0)               +- NSW_BN (to 0)  +- NSW_SP (to 0)
  23n)  |                 +- PSW_BN (to VS)              +- PSW_BP (to VS)
        +- MAXSEL -> V_H -> V_DDA = max(V_H, VS) (120 pF decap) -> 5 level shifters, VDD-good,
           interlocked drivers: A; each LX node's ground NMOS (its B or the park) and PMOS (its B)
 V_H --------- PKDET (level-shifting follower, tracker, comparator; V_DDA domain) -- PEAK --+
 V_H - VDIV (/8, MIM-compensated) - V_DIV - VMTH (track-and-hold, comparator) ---- XFER --+
 PT_P, PT_N - PNCMP ------------------------------------------------------------ PN -----+  SEQ
 LX_P, LX_N - ZCD (HV pass devices, two comparators) --------------------- ZCP, ZCN -----+  (rtl/seq.sv,
 HTGEN (cascode mirror, C1 = C2 = 2 C0, C3 = C0 in cap_cmim, comparator) ------- HALF ---+   sg13g2 cells)
 IBIAS - BIAS (six 10 nA sinks);  CLK <- host, CLK_REQ -> host;  RST_N, EW[2:0], FW[3:0]
 SEQ -> SP SN A BP BN (drivers), ZENP ZENN (ZCD), TRK (PKDET), SYN CH1 CH2 REF2 CLR (HTGEN),
        DCDC_EN (VMTH hold and the host)
```

| block | file | kind |
|---|---|---|
| ground switches | cells/nsw_lx.sch, cells/nsw_pt.sch | sg13_hv NMOS |
| output switch | cells/psw.sch | sg13_hv PMOS, well at max(LX, VS) |
| flip / energize switch | cells/tg.sch | sg13_hv TG with 5 ohm rppd |
| level shifter | cells/lshift.sch | VDD to V_DDA, held in the reset state while VDD is not good |
| VDD-good detector | cells/vddok.sch | V_DDA domain, OK above ~0.63 V of VDD at rest (0.47 to 0.80 V over corners) |
| power-on reset | cells/por_shift.sch | VDD-good shifted down to VDD: POR_N resets every flop of the sequencer |
| drivers with interlocks | cells/drv_a.sch, cells/drv_n.sch, cells/drv_p.sch, cells/drv_s.sch | A; LX ground switch and park; output PMOS; PT ground switch |
| selectors | cells/maxsel.sch, cells/decap.sch | V_H and V_DDA, decap |
| power stage | spice/pwrstage.spice | composition |
| divider | cells/vdiv.sch | rhigh string, MIM compensated |
| tracker, comparator | cells/tracker.sch, cells/tracker_vsh.sch, cells/hcmp.sch | |
| peak detector, V_m threshold | spice/pkdet.spice, spice/vmth.spice | compositions |
| polarity comparator | cells/pncmp.sch | |
| zero-current detector | cells/zcd_cmp.sch, spice/zcd.spice | leaf and composition |
| half-time generator | cells/htgen.sch | the technique |
| bias | cells/bias.sch | |
| sequencer | rtl/seq.sv -> build/seq/seq.spice | SystemVerilog, Yosys to sg13g2 cells |
| top | spice/himmel_flip.spice | composition |

## Results

All figures are from the schematic (no block is drawn yet). Rows marked `signoff run` come from
the whole `signoff run signoff/himmel_flip.toml`; "sim" rows from `signoff sim
signoff/himmel_flip.toml BENCH --corner CORNER` runs of the named bench while designing; rows
marked "outside CI" from the bench's own script (benches/system.py) run by hand with each
corner's header, several runs side by side (doc/notes/system-cpu.md). The five-corner rows of
benches ls, powerup and pwrstage were made with the
earlier, fast-latch V_DDA selector; with the present one, tt gives park gap 0.51 ns, PMOS to
park 2.22 ns, A to B 2.92 and 3.18 ns, 81 uA from V_S at power-up, flip 0.7345 and transfer
90.0 % (sim), and ss_cold gives A to B 5.22 and 5.56 ns, over the 5 ns limit (sim and CI;
signoff/pending). Rows of the specification that have no figure yet are in signoff/pending.

| figure | bench, run | value | limit |
|---|---|---|---|
| DCDC_EN duty, generator alone, each half period | htgen, five corners, sim | 49.1 to 50.0 % | 47 to 53 % (on the whole circuit) |
| DCDC_EN duty, generator alone, 30 mismatch samples | htgen, tt, `signoff run` | 47.9 to 50.8 % | 44 to 56 % |
| PKDET trip referred to V_PT | pkdet, five corners, sim | 0.59 to 2.07 mV | <= 3 mV (own row) |
| PKDET arming margin | pkdet, five corners, sim | 26.2 to 35.2 mV | 15 to 50 mV (own row) |
| tracker phase margin: lock, upward tracking, VMTH | tracker, five corners, sim | 75.6 to 79.9, 87.0 to 89.1, 86.7 to 86.9 deg | >= 45 deg |
| A open to the LX park closed (end of a flip) | ls, five corners, sim | 0.38 (ff_cold) to 0.66 ns (ss_hot) | 0.1 to 1.5 ns (own row) |
| output PMOS open to its node's park closing | ls, five corners, sim | 1.77 to 2.74 ns | 1 to 5 ns (own row) |
| A open to a B phase's NMOS / PMOS closing | ls, five corners, sim | 2.27 to 3.61 / 2.48 to 3.93 ns | 1 to 5 ns (own rows) |
| sequencer edge to A's gates, slowest edge | ls, five corners, sim | 3.00 to 4.81 ns | <= 20 ns |
| power-up, every shifter started worst: A's gate; PMOS gates less V_DDA | powerup, five corners, sim | <= 15 nV; >= -1.1 uV | <= 0.5 V; >= -0.5 V (own rows) |
| power-up: largest current from V_S (3.0 V); VDD on its ramp when OK rises | powerup, same runs | 62 to 108 uA; 0.86 to 0.97 V | |
| flip efficiency, power stage alone | pwrstage, tt, sim | 0.7345 | >= 0.70 |
| transfer efficiency, power stage alone | pwrstage, tt, sim | 90.0 % | >= 85 % |
| LX after the flip into the park | pwrstage, tt, sim | 1.7 mV | <= 0.3 V (own row, whole circuit) |
| whole circuit, six cycles: duty; flip efficiency | system, tt / ss_cold / ff_cold, `signoff run` (CI of commit 67a590a in a fresh clone; runs of the same deck outside CI gave the same figures) | 48.94 to 48.96 / 48.87 to 48.88 / 48.97 to 49.00 %; 0.7327 to 0.7330 / 0.7224 to 0.7228 / 0.7688 to 0.7691 | 47 to 53 %; >= 0.70 |
| whole circuit, six cycles: transfer efficiency; peak V_PT | same runs | 88.40 to 88.49 / 88.39 to 88.49 / 90.24 to 90.33 %; 2.55 / 2.52 / 2.70 V | >= 85 %; <= 3.3 V |
| whole circuit, six cycles: net power into C_S; control power, the sequencer's share included | same runs | 8.73 / 8.51 / 9.74 uW; 0.32 / 0.24 / 0.44 uW | net >= 6 uW at tt, >= 4 uW; control <= 2.4 uW |
| whole circuit, six cycles: flips in each half period; first half period with DCDC_EN | same runs | 1 in each of the twelve; 3 | 1; 3 |
| whole circuit, six cycles: V_DDA margin; PT in reset; LX in the park | same runs | -0.469 / -0.123 / -0.436 V; 79.5 / 150 / 113 mV; 3.4 / 3.3 / 2.8 mV | >= -0.1 V; <= 0.1 V; <= 0.3 V |
| whole circuit, six cycles: highest and lowest node | same runs | 2.59 / 2.56 / 2.70 V; -0.39 / -0.46 / -0.57 V | <= 3.6 V; >= -0.8 V |
| whole circuit at the stretch point (ss_hot, V_OC 0.4 V): net power; flip efficiency | system, same CI run | -110 uW (each B phase ends on its time-out: design review DR-23); 0.706 to 0.714 | >= 0.001 uW (stretch) |
| whole circuit at ss_hot and ff_hot | system, same CI run | 'timestep too small' at 45.33 ms and 21.43 ms (best figures of earlier runs in signoff/pending) | six cycles |
| V_DDA droop, worst edge; margin, fast ramp / 130 Hz; current | maxsel, tt, sim | 0.356 V; -0.307 / -0.052 V; 31 nA | <= 0.2 V; >= -0.1 V |
| ZCD delay; offset | zcd, tt / ss_cold, sim | 11.9 / 22.4 ns; -1.4 / -1.0 mV | <= 30 ns; <= 2 mV |
| sequencer, directed cases (RTL) | tb/seq_cases.sv in Icarus | 17 of 17 pass | |
| sequencer energy per rising clock edge; leakage | seq_energy, tt / ff_hot, sim | 899 fJ, 30.1 nA / 1149 fJ, 991 nA | leakage <= 50 nA |
| CPU of system, six cycles | system, tt / ss_cold / ff_cold / stretch point, `signoff run` (same CI run, its six runs side by side with the other benches on eight cores) | 1,842 / 1,673 / 2,231 / 1,698 s (139,161 points at tt)  | goal <= 20 minutes |

## Tools this project needs

- `signoff`, the sign-off command of this machine (`signoff help`). It is the project's
  sign-off: its last line is the verdict (SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR), and
  only **SIGNOFF PASS** is signed off.
- ngspice 45 with the kit's OSDI models, xschem with the kit's xschemrc, Yosys with read_slang, Icarus Verilog, Python 3 with NumPy and pytest, GNU make, and the ihp-sg13g2 kit under `PDK_ROOT`.

## Commands

    make system     # the main job: the whole-circuit bench at tt, printing its CPU each minute, then its figures
    make check      # the tests: pytest, then signoff run on each configuration in signoff/

`make` alone netlists the leaf cells (xschem) and builds the sequencer's netlists (Yosys, then
two generators whose outputs are not committed: tools/netlist2spice.py writes the kit's cells on
transistors, build/seq/seq.spice, and tools/netlist2xspice.py the same netlist as XSPICE gates
behind the kit's port cells, build/seq/seq_xspice.spice, for the whole-circuit run), and the
benches' time-step marks (tools/edge_marks.py into build/bench/). The schematics in cells/ are
the source of every leaf. `make seq-equivalence` checks the XSPICE view against the RTL;
tests/test_seq_cases.py runs the sequencer's directed cases in Icarus (tb/seq_cases.sv);
`make seq-slice` runs the sequencer alone on transistors (about an hour of CPU). CI runs
`.ci/run`, which installs what the tests use and then runs `make check`.

## Files

cells/ leaf cells as xschem schematics with their symbols (netlisted by `make cells` through
tools/netlist_cells.sh into build/cells/); spice/ hand-written compositions and the top cell; rtl/ the
sequencer; tb/ its directed cases; benches/ ngspice decks; himmel_flip/measure.py the
measurements of the whole-circuit run (product code, tests in tests/); signoff/ the
configuration, the locked limits and the open items; doc/design_review.rst the review table;
doc/notes/ design failures with cause and fix.
