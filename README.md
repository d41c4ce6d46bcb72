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

**Status: first cut of every block on transistors; the whole circuit gives no figure yet.**
The blocks run alone in their benches. In `signoff run` the whole-circuit bench had not
finished after its 15 minutes at tt and ss_hot, stopped with 'timestep too small' within 1 us
at ff_cold and ff_hot, and lost its operating point at ss_cold; the sequencer's standard-cell
netlist alone stops ngspice, and the cost of a run is far above the plan (doc/notes/). The
last `signoff run` ended SIGNOFF OPEN. Every row not met stands in signoff/pending with its
best figure.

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
| VDD-good detector | cells/vddok.sch | V_DDA domain, OK above ~0.8 V of VDD |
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

All figures are from the schematic (no block is drawn yet): rows marked `signoff run` come
from the last whole `signoff run signoff/himmel_flip.toml`, the others from `signoff sim
signoff/himmel_flip.toml BENCH --corner CORNER` runs of the named bench while designing. Rows of the specification that have no figure yet are in signoff/pending.

| figure | bench | value | limit |
|---|---|---|---|
| DCDC_EN duty, generator alone, each half period | htgen, five corners | 49.1 to 50.0 % | 47 to 53 % (on the whole circuit) |
| DCDC_EN duty, generator alone, 30 mismatch samples | htgen, tt, `signoff run` | 47.9 to 50.8 % | 44 to 56 % |
| tracker phase margin, both loads | tracker, five corners, `signoff run` | 82.1 to 83.9 deg | >= 45 deg |
| PKDET trip referred to V_PT | pkdet, five corners, `signoff run` | 0.40 to 1.52 mV | <= 3 mV (own row) |
| TG R_on at 0.3 / 1.35 / 2.4 V; loop R | tg, tt | 0.36 / 1.12 / 2.48 ohm; 17.2 ohm | loop 16.0 to 21.8 ohm |
| driver delay; break-before-make gap | ls, tt | 6.3 ns; 3.3 ns | <= 20 ns; 1 to 5 ns |
| flip efficiency, power stage alone | pwrstage, tt / ss_hot | 0.728 / 0.688 (ss_hot with the earlier selector) | >= 0.70 |
| transfer efficiency, power stage alone | pwrstage, tt / ss_hot | 89.8 / 88.9 % (ss_hot with the earlier selector) | >= 85 % |
| V_DDA droop, worst edge; margin, fast ramp / 130 Hz | maxsel, tt | 0.329 V; -0.090 / -0.034 V | <= 0.2 V; >= -0.1 V |
| ZCD delay; offset | zcd, tt / ss_cold | 11.9 / 22.4 ns; -1.4 / -1.0 mV | <= 30 ns; <= 2 mV |
| divider ratio; settling to 0.5 mV | vdiv, tt | 0.1250; 0.99 us | |
| sequencer, directed cases of the review (RTL) | tb/seq_cases.sv in Icarus | 8 of 8 pass | |
| sequencer on transistors: 100 us clocked slice, CPU | seq_slice, tt / ss_cold (run outside CI) | 3,480 / 3,858 s | |
| sequencer supply current, clocked / clock stopped | seq_slice, tt | 1.81 uA / 23.1 nA | leakage <= 50 nA |
| whole circuit: net power, duty, flips, transfers | system, five corners | no figure: see Status | signoff/pending |
| CPU of system per corner | system | more than 15 minutes at tt and ss_hot (capped) | |

## Tools this project needs

- `signoff`, the sign-off command of this machine (`signoff help`). It is the project's
  sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed off.
- ngspice 45 with the kit's OSDI models, xschem with the kit's xschemrc, Yosys with read_slang, Icarus Verilog, Python 3 with NumPy and pytest, GNU make, and the ihp-sg13g2 kit under `PDK_ROOT`.

## Commands

    make system     # the main job: the whole-circuit bench at tt, printing its figures
    make check      # the tests: pytest, then signoff run on each configuration in signoff/

`make` alone netlists the leaf cells (xschem) and builds the sequencer's netlist (Yosys, then
tools/netlist2spice.py, a generator: build/seq/seq.spice is its output and is not committed).
The schematics in cells/ are the source of every leaf. tests/test_seq_cases.py runs the sequencer's
directed cases in Icarus (tb/seq_cases.sv); `make seq-slice` runs the sequencer alone on
transistors (about an hour of CPU). CI runs `.ci/run`, which installs what the tests use and then
runs `make check`.

## Files

cells/ leaf cells as xschem schematics with their symbols (netlisted by `make cells` through
tools/netlist_cells.sh into build/cells/); spice/ hand-written compositions and the top cell; rtl/ the
sequencer; tb/ its directed cases; benches/ ngspice decks; himmel_flip/measure.py the
measurements of the whole-circuit run (product code, tests in tests/); signoff/ the
configuration, the locked limits and the open items; doc/design_review.rst the review table;
doc/notes/ design failures with cause and fix.
