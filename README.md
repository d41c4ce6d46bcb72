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

**Status: every block on transistors. In the CI run of commit 26d3c29 the whole circuit ran
from power-up through six cycles at tt, ss_cold, ss_hot, ff_hot and the stretch point, and
stopped at ff_cold; the fast corners are not settled.** The sequencer runs in the whole-circuit
bench as XSPICE gates of its synthesised netlist behind the kit's port cells on transistors,
with a power-on reset from VDD-good; the LX nodes are parked between switch phases, and B ends
on its zero-current detector at any time from its arming. The peak detector turns its arming
step over at each transfer's release, so it arms again after a few millivolts of V_H's rise,
less than the narrowest energize (EW 0) takes off V_PT. The bench holds the time step to 100 ns
while a slow comparator decides or the lock is on (tools/step_guard.py). The circuit powers up,
flips once in every half period, and from half period 3 on makes three transfers a half period;
at tt it delivers 8.72 uW net into C_S (control power, the sequencer's share included, 0.32
uW), and 2.16 uW at the stretch point (V_OC 0.4 V). At ff_cold ngspice stops with 'timestep too
small' at 10.303 ms, where the V_DDA selector turns over after an energize that left V_H under
V_S. The run at ff_hot is known to complete only with bench system as it stands. Earlier
versions of the design, of the bench's step guard and of its solver settings stopped it with
'timestep too small' at 1.005 to 46.290 ms, and stopped the other corners at some of those
settings, so a small change to the bench can stop it again (doc/notes/system-corner-stops.md).
Flip efficiency at ss_hot (0.695), the V_DDA margin and a whole run's CPU (about 50 minutes a
corner in CI, 80 to 94 minutes on a slower machine in `.ci/run` of commit b2f8448, against a
goal of 20) are not met. Every row not met stands in signoff/pending with its best figure.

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

## Pins

The top cell `himmel_flip` (spice/himmel_flip.spice) has the pins below. Logic pins are CMOS
levels of the kit's standard cells on VDD; PT, LX and VS meet only sg13_hv devices.

| pin | direction | domain | level | function |
|---|---|---|---|---|
| PT_P, PT_N | inout | high voltage | 0 to 3.3 V | transducer (C_P 23 nF); one terminal is grounded, except during a flip and the 3 us after it |
| LX_P, LX_N | inout | high voltage | -0.8 to 3.6 V while switching | external inductor (220 uH, Q 20 near 71 kHz) |
| VS | inout | high voltage | 1.5 to 3.0 V | storage node, external C_S (10 uF in the benches) |
| VDD, VSS | supply | | 1.2 V +-10 %, 0 V | control supply and ground |
| IBIAS | input | VDD | 100 nA into the pin | bias reference, from a current source at VDD |
| CLK | input | VDD | 4 MHz | host clock, running only while CLK_REQ is high |
| CLK_REQ | output | VDD | | high while the sequencer needs CLK |
| RST_N | input | VDD | | reset, active low |
| EW[2:0] | input | VDD | static | energize width: A closes for EW + 1 clocks (0.25 to 2.0 us) |
| FW[3:0] | input | VDD | static | flip width: A closes for 16 + FW clocks (4.0 to 7.75 us) |
| DCDC_EN | output | VDD | | half-duty-cycle signal (transfers are allowed while it is high), for the host and for measurement |

The host must give the first rising edge of CLK within one period of CLK_REQ's rise, as every
bench here does, and must gate the clock without short pulses (the benches gate it while it is
low). Every width in the sequencer is counted in clocks, so the figures hold at 4 MHz only (the
benches run at 4.000 MHz). A clock 1.3 % slow makes the flip at FW 12 outlast the damped half
period described below. CLK_REQ stays high while RST_N is low, so the clock runs for as long as
the reset is held.

RST_N passes a two-flop synchroniser on CLK. A transfer under way ends its B phase at zero
current and a flip runs out its count, and then both PT terminals are grounded and the
half-time generator's capacitors and its refresh count are cleared for at least 16 clocks.
After the release the sequencer blanks for 64 clocks before it takes a peak, and DCDC_EN first
rises in the third half period. The benches release RST_N as the transducer current rises
through zero. Apart from RST_N, the power-on reset from VDD-good resets every flop of the
sequencer while VDD is not good.

Every figure in this README holds at EW 3 and FW 12, with the 220 uH inductor, C_P of 23 nF and
a 4 MHz clock (bench system ties the codes through 10 kohm, and bench pwrstage closes A for the
same 1.0 and 7.0 us). FW must make the flip end just before L's current turns round, half a
period of L with C_P. Worked from pi sqrt(L C_P), that is 7.07 us here, and 7.09 to 7.11 us
with the flip loop's 16 to 22 ohm damping. FW 12 (28 clocks, 7.0 us) is the largest code that
ends inside it. FW 13 to 15 open A on a reversed current (design review DR-7), and a smaller FW
opens it with current still in L, which the LX park takes and the flip loses. For another
inductor or transducer, FW is the largest code with (16 + FW) clocks under that half period. EW
sets the energy of each transfer: an energize of t takes about V_PT t^2 / (2 L C_P) off V_PT
(worked, 0.25 V at EW 3 and V_PT 2.5 V). Other codes are not characterised. The one run at
another code, EW 0 at tt (schematic, outside CI, commit 61cd2c5), stopped with 'timestep too
small' at 9.995 ms (ew0_whole_circuit in signoff/pending).

## Results

All figures are from the schematic (no block is drawn yet). Rows marked `signoff run` come from
the whole `signoff run signoff/himmel_flip.toml` in CI (`.ci/run` in a fresh clone); "sim" rows
from `signoff sim signoff/himmel_flip.toml BENCH --corner CORNER` runs of the named bench while
designing, each at the commit named in its note (doc/notes/); rows marked "outside CI" from the
bench's own script run by hand with each corner's header. Rows of the specification that have no
figure yet are in signoff/pending.

| figure | bench, run | value | limit |
|---|---|---|---|
| DCDC_EN duty, generator alone, each half period | htgen, five corners, sim | 49.1 to 50.0 % | 47 to 53 % (on the whole circuit) |
| DCDC_EN duty, generator alone, 30 mismatch samples | htgen, tt, `signoff run` | 47.9 to 50.8 % | 44 to 56 % |
| PKDET trip referred to V_PT | pkdet, five corners, sim | 0.59 to 2.07 mV | <= 3 mV (own row) |
| PKDET arming margin | pkdet, five corners, sim | 26.2 to 35.2 mV | 15 to 50 mV (own row) |
| tracker phase margin: lock, upward tracking, VMTH | tracker, five corners, sim | 75.6 to 79.9, 87.0 to 89.1, 86.7 to 86.9 deg | >= 45 deg |
| A open to the LX park closed (end of a flip) | ls, five corners, sim (start from VDD = 0) | 0.39 (ff_cold) to 0.67 ns (ss_hot) | 0.1 to 1.5 ns (own row) |
| output PMOS open to its node's park closing | ls, same runs | 1.77 to 2.74 ns | 1 to 5 ns (own row) |
| A open to a B phase's NMOS / PMOS closing | ls, same runs | 2.29 to 3.62 / 2.50 to 3.94 ns | 1 to 5 ns (own rows) |
| sequencer edge to A's gates, slowest edge | ls, same runs | 2.99 to 4.86 ns | <= 20 ns |
| power-up from every node at 0, every shifter started worst: A's gate; PMOS gates less V_DDA | powerup, five corners, sim | <= 9 nV; >= -0.9 uV | <= 0.5 V; >= -0.5 V (own rows) |
| power-up: largest current from V_S (3.0 V); VDD when OK rises; VDD when POR_N rises | powerup, same runs | 62 to 108 uA; 0.86 to 0.97 V; 0.86 to 0.97 V | |
| flip efficiency, power stage alone | pwrstage, five corners, sim | 0.697 (ss_hot) to 0.770 (ff_cold) | >= 0.70 (own row) |
| transfer efficiency, power stage alone | pwrstage, same runs | 88.8 to 91.1 % | >= 85 % (own row) |
| whole circuit, six cycles: duty; flip efficiency | system, tt / ss_cold / ss_hot / ff_hot, `signoff run` (CI of commit 26d3c29) | 48.94 to 48.97 / 48.87 to 48.88 / 48.92 to 48.94 / 49.06 to 49.08 %; 0.732 / 0.722 / 0.695 / 0.740 | 47 to 53 %; >= 0.70 |
| whole circuit, six cycles: transfer efficiency; peak V_PT | same runs | 88.07 to 88.46 / 88.31 to 88.34 / 86.84 to 86.91 / 87.82 to 88.36 %; 2.55 / 2.52 / 2.43 / 2.56 V | >= 85 %; <= 3.3 V |
| whole circuit, six cycles: net power into C_S; control power, the sequencer's share included | same runs | 8.72 / 8.47 / 7.43 / 7.10 uW; 0.32 / 0.24 / 0.26 / 1.94 uW | net >= 6 uW at tt, >= 4 uW; control <= 2.4 uW |
| whole circuit, six cycles: flips in each half period; first half period with DCDC_EN | same runs | 1 in each of the twelve; 3 | 1; 3 |
| whole circuit, six cycles: V_DDA margin; PT in reset; LX in the park | same runs | -0.491 / -0.123 / -0.122 / -0.497 V; 79 / 150 / 81 / 151 mV; 3.3 / 3.0 / 4.2 / 3.5 mV | >= -0.1 V; <= 0.1 V; <= 0.3 V |
| whole circuit, six cycles: highest and lowest node | same runs | 2.59 / 2.56 / 2.56 / 2.59 V; -0.39 / -0.45 / -0.33 / -0.34 V | <= 3.6 V; >= -0.8 V |
| whole circuit at the stretch point (ss_hot, V_OC 0.4 V): net power; flip; transfer | system, same CI run | 2.16 uW; 0.719; 81.98 to 82.10 % | >= 0.001 uW (stretch) |
| whole circuit at ff_cold | system, same CI run | 'timestep too small' at 10.303 ms | six cycles |
| whole circuit at V_S 3.0 V, V_OC 0.7 V / V_S 1.5 V, V_OC 0.4 V (tt): net power; flip efficiency | system's deck, outside CI (doc/notes/crossings.md) | 9.21 / 0.88 uW; 0.751 / 0.516 | |
| V_DDA droop, worst edge; margin of the stage from the first energize | maxsel, five corners, sim (start from rest) | 0.120 to 0.125 V; -0.249 to -0.253 V | <= 0.1 V; >= -0.1 V (own rows) |
| ZCD delay; offset | zcd, five corners, sim | -5.7 to 22.4 ns; -2.11 to -1.00 mV | -60 to 30 ns; +-1.65 mV (own rows) |
| PKDET: V_H's rise until it arms again after a transfer | pkdet, tt / ss_hot / ff_hot, sim | 1.25 / 3.38 / 1.81 mV | <= 8 mV (own row) |
| sequencer, directed cases (RTL) | tb/seq_cases.sv in Icarus | 36 of 36 pass | |
| sequencer energy per rising clock edge; leakage | seq_energy in system, tt / ff_hot, same CI run | 895 fJ, 29.8 nA / 1159 fJ, 941 nA | leakage <= 50 nA |
| CPU of system, six cycles | system, tt / ss_cold / ss_hot / ff_hot / stretch point, same CI run (six runs side by side with the other benches on eight cores) | 3,085 / 3,154 / 2,964 / 3,200 / 2,588 s | goal <= 20 minutes |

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
