# Whole circuit: 'timestep too small' where V_H passes V_S (open)

**Seen:** bench system, tt, every setting tried (TMAX 1 us with trtol 7, 20 and 50; TMAX 2 us
with trtol 50): 'timestep too small' at 9.781 to 9.783 ms, the first half period with
DCDC_EN, where V_PT (still building, no transfer before a quarter period) passes V_S = 2.5 V.
In a run with the debug build of PSP (a print of any terminal voltage above 8 V) the
iterates of the failing step ran away first in the V_DDA selector (maxsel): its set-reset
latch (Q, QB, 0.5 um / 2 um devices), its input inverter SN and the buffers QN, QD went to
tens to hundreds of volts, and the rest of the circuit followed within the same step.

**Cause:** the selector's comparator moves at nA over the slow crossing of V_H and V_S; once
its output passes the inverter's threshold, the latch and the buffers driving the two
1000 um switches (2.5 pF gates) switch within tens of ns, inside one step of up to 1 us that
nothing shortens in advance. The kit's PSP has no voltage limiting and ngspice restarts a
failed step from the failed iterate, so the run cannot come back. Before the sequencer's
select timing was mended (seq-htgen-select.md) the transfers began right after SYN and kept
V_PT under 2.3 V, so this crossing never happened in a whole-circuit run.

**Not fixed yet.** Candidates: a selector whose hand-over is slow by design (µs) with both
switches partly on while V_H and V_S are within tens of mV (a hand-over with no latch), or
time-step marks started by a probe of the comparator's slow node. The whole-circuit rows
stay pending (signoff/pending), with the figures that the runs reached.

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
