# Whole-circuit run: where the time points go, and the CPU budget

All runs here are the deck of bench `system` at tt on one thread (ngspice 45, `set
num_threads=1`), run outside signoff with its time points streamed to a raw file, so that
the accepted points a microsecond could be read by phase. "Points" are accepted time points.

## Before this step (first cut)

- The sequencer as ~1,000 PSP transistors: ~72 ms a time point, ~96 points a clock period
  (bench seq_slice: 3,480 s of CPU for 100 us at tt, 3,858 s at ss_cold).
- With the sequencer as XSPICE gates and the catch after each flip: a 6.8 V ring on LX held
  the step at 5 to 6 ns for hundreds of microseconds (150 to 190 points a microsecond).

## With the LX park, the XSPICE sequencer and the power-up start (reltol 1e-4, gear)

| phase | TMAX 1 us, trtol 7 | TMAX 1 us, trtol 50 | TMAX 2 us, trtol 50 |
|---|---|---|---|
| power-up and reset, first 0.1 ms | 1,797 | 1,313 | 1,275 |
| quiet build-up, 0.1 to 3.9 ms | 3,999 (1.05 a us) | 3,819 | 1,922 (0.51 a us) |
| flip with its blanking (50 us) | 1,948 | 1,120 | 1,112 |
| transfer with its blanking (40 us) | 1,830 | not reached | 996 |
| cost of a point | ~32 ms | ~30 ms | ~30 ms |

What holds the step down in each phase:
- quiet build-up: TMAX alone (exactly 1.00 or 0.50 points a microsecond; no node moves
  faster). The LX park removed the ring: LX_P and LX_N sit within 2 mV of ground.
- a transfer (trtol 7): ~470 points within 8 ns of A closing, ~620 around A opening and B
  closing, ~400 around B's end. At A's closing the flip switch connects C_P (at V_PT) to the
  parked LX nodes: LX_P rises from 0 to V_PT in ~4 ns while C_P gives up to 37 mA, and the
  step falls to 10 to 20 ps. During B the armed ZCD's comparators near their threshold hold
  the step near 3 ns (~290 points over 0.85 us at trtol 50).
- a flip: the same edges of A, and the blanking's clocked logic (no analog point of its own).

A whole half period at trtol 7 with five transfers and a flip came to 14,400 points; at
~10,000 points of events a half period the six cycles are ~120,000 points, ~60 minutes of CPU.
The truncation tolerance trtol (`set xtrtol`, which ngspice otherwise sets to 1 with XSPICE
devices present) governs those edge steps alone, and 50 cut a flip from 1,948 to 1,120
points. The flip efficiencies of the first two flips agree to 0.05 % between trtol 7 and 50
(0.7431 and 0.7323 against 0.7435 and 0.7326, same deck, an earlier sequencer RTL).

## Settings that stopped

- reltol 1e-3 (TMAX 1 us or 2 us): 'timestep too small' at 1.698 ms, where PKDET's tracker
  output rose into the comparator's threshold (0.12 V a 2 us step); at reltol 1e-4 the same
  decision passed at TMAX 1 and 2 us. The Newton tolerance, not the step, decides it.
- TMAX 2 us and TMAX 1 us at trtol 50: 'timestep too small' at 9.78 ms, the half-time
  generator's decision (the ramp 4 mV under the hold), the first half period with DCDC_EN.

## With the slow selector and the step guard

Runs of the deck at tt outside signoff, several side by side on eight cores: one with the
earlier start (C_S and V_DDA set to V_S at t = 0) to 21.5 ms, one with the bench's start of
this step (every node at 0, C_S charged by a pulse in 20 us). The former, 56,320 points in
1,796 s of CPU (31.9 ms a point):

| phase | points |
|---|---|
| power-up and reset, first 0.1 ms | 8,536 |
| quiet build-up, 0.2 to 3.9 ms | 4,144 (1.12 a us) |
| a flip, 10 us before to 50 us after A closes | 1,343 to 1,911 |
| a transfer, 10 us before to 40 us after A closes | 1,447 to 1,622 |
| half period 4 (11.69 to 15.54 ms: three transfers and a flip) | 11,025 |

At that rate the six cycles come to ~128,000 points, ~68 minutes of CPU at tt. Whole runs
with the bench's start and the guard's first table: ss_cold 122,787 points in 3,973 s,
ss_hot 120,529 points in 3,900 s, ff_hot 131,312 points in 4,512 s. The step
guard runs only while a comparator is within 0.3 V of its threshold, at one breakpoint every
100 ns; its share of the events' points was not separated from theirs. The power-up's marks
(every 20 ns over 0 to 34 us) and the release at 60 us make up most of the first 0.1 ms.

## Whole runs to the end, windows following the supplies

With the step guard's windows as fractions of each corner's vdd or vs (no node resting at a
rail sits inside one, so the quiet build-up runs at exactly one point a microsecond, TMAX),
runs of the deck outside signoff by `benches/system.py` with each corner's header, one thread
each. CPU is the run's user and system time (`cpu_system_s`), with the cores shared:

| run | points | CPU | note |
|---|---|---|---|
| commit 44a6c9c, tt | 139,161 | 2,073 s | nine runs side by side on eight cores |
| same, ss_cold | 125,366 | 1,888 s | |
| same, ff_cold | 155,109 | 2,433 s | |
| same, stretch point (ss_hot, V_OC 0.4 V) | 131,110 | 1,883 s | |
| same, ss_hot | 124,552 to 45.33 ms | ~2,000 s | stopped (system-corner-stops.md) |
| same, ff_hot | 70,710 to 21.43 ms | 1,202 s | stopped |
| CI run of commit 67a590a (`signoff run` in a fresh clone), tt / ss_cold / ff_cold / stretch point | the same as above | 1,842 / 1,673 / 2,231 / 1,698 s | six runs side by side with the other benches; ss_hot and ff_hot stopped as above |
| commit 745b94b's table, tt | ~138,000 | 1,595 s | six runs side by side |
| same, ss_cold / stretch point | | 1,498 / 1,469 s | |
| commit 8290fab's table, trtol 7, tt | ~175,000 | 2,816 s | oversubscribed cores |

A point costs ~11.6 ms with six runs on eight cores and ~15 ms with nine. Where they go at tt
(~138,000 points): ~9,000 in the first 0.1 ms (power-up marks every 20 ns to 34 us, the
release at 60 us), ~1 a microsecond in the quiet spells (~40,000), ~1,500 to 2,200 a flip
(twelve), ~1,600 a transfer (thirty from half period 3 on), and the guard's breakpoints while
a slow comparator decides. The goal of 20 minutes of CPU a corner is missed by ~30 % at the
best rate measured (1,469 to 1,595 s); TMAX 2 us would take ~14 % of the points away (quiet
spells), but a run at TMAX 2 us stopped at tt (13.75 ms, system-corner-stops.md), so TMAX
stays 1 us.

The truncation tolerance against the figures, tt, the deck at trtol 50 (commit 745b94b's
table) and at trtol 7 (commit 8290fab's table, which differs in the guard alone): net power 8.800 against 8.812 uW (less the sequencer's share), flip
efficiencies within 0.0001, transfer efficiencies within ~0.1 %-point, duty identical to the
printed digits.

The reference run: the same deck at tt (commit 44a6c9c) with TMAX 0.2 us and trtol 7
(ngspice's usual truncation tolerance), reltol 1e-4 as always, outside signoff, run to the end:
364,094 points, 4,482 s of CPU, against the final settings (TMAX 1 us, trtol 50; 139,161
points, 2,073 s, run alongside it):

| figure (six cycles, tt) | final settings | reference | largest difference |
|---|---|---|---|
| net power into C_S | 8.7335 uW | 8.7320 uW | 0.02 % |
| control power (sequencer's share included) | 0.32093 uW | 0.32092 uW | |
| flip efficiency, twelve flips | 0.73265 to 0.73303 | 0.73258 to 0.73291 | 0.00013 |
| transfer efficiency, thirty transfers | 88.39 to 88.49 % | 88.05 to 88.47 % | 0.41 %-point |
| duty, six half periods | 48.944 to 48.963 % | 48.941 to 48.953 % | 0.012 %-point |
| flip lag | 4.389 to 4.399 deg | 4.387 to 4.396 deg | 0.012 deg |
| peak V_PT; highest node | 2.5504; 2.5894 V | 2.5502; 2.5892 V | |
| lowest node | -0.386 V | -0.390 V | 4 mV |
| V_DDA margin | -0.469 V | -0.492 V | 23 mV |
| PT in reset; LX in the park | 79.50 mV; 3.40 mV | 79.49 mV; 3.35 mV | |
| energy from V_S outside the transfers' B phases | 7.53 nJ | 7.77 nJ | 3 % |
| flips per half period; first half period with DCDC_EN; clock edges | 1 in all twelve; 3; 2,004 | the same | |

Every row's verdict is the same in both runs. The V_DDA margin (its least value, on A's
opening edge, a ~0.2 us droop) and a transfer's efficiency (one transfer's energy balance over
~1 us of edges) move most with the step; both stay on the same side of their limits.

## In CI

The last `signoff run` before the bench's PT loads to ground were added ran all five corners
and the stretch point side by side on two cores: at tt ngspice spent 604 s of analysis to
reach 9.78 ms (15,160 rows of output, ~40 ms a point with the cores shared) before the stop
of system-maxsel-stop.md.
With those loads (CI run of commit 1bf5e48): tt 664 s of analysis to 9.77 ms, ss_cold 683 s to
9.82 ms (the same crossing), ff_hot 544 s to 7.83 ms (flip 2), ff_cold stopped at its first time
point (the start from rest), ss_hot ran to the bench's 20-minute budget.

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).

## The guard over the lock and the arming (CI run of commit 26d3c29)

The sequencer's B now ends on its ZCD (no B phase runs to its 4 us time-out), and the step guard
gained two lines against stops: PKDET's ZD (0.2 to 0.9 of V_S) and TRK high (100 ns for every
lock with its 16 us of blanking). CPU of the six cycles in that CI run, six runs side by side
with the other benches on eight cores: 3,085 s at tt, 3,154 s at ss_cold, 2,964 s at ss_hot,
3,200 s at ff_hot, 2,588 s at the stretch point; ff_cold stopped at 10.303 ms after 640 s. The
CI run of commit 67a590a, without those two lines, took 1,650 to 2,230 s at its corners. Outside
CI, with ZD watched but not the lock, nine runs side by side: 2,041 s of user time at tt with
V_S 3.0 V and 2,598 s with V_S 1.5 V and V_OC 0.4 V. The lock's 100 ns ring is the larger part
of the rise (it runs for ~1 ms of the 46.6 ms with ngspice restarting small after each
breakpoint); holding it only over the first microseconds after an energize, where the stretch
point's stop was, is the next thing to try. The 20-minute goal stays in signoff/pending.

## The time-out on a slower machine (`.ci/run` of commits 305f59b and b2f8448)

`.ci/run` in a fresh clone on another eight-core machine ended in SIGNOFF FAIL after 80 minutes
(commit 305f59b): the five whole runs that reach their end were stopped by the bench's
75-minute time-out at 4,144 to 4,169 s of CPU, so every row read from them had no value. The
bench was unchanged since the CI run of commit 26d3c29. With the time-out at 160 minutes
(commit b2f8448) the same machine ran them to the end: 5,405 s at tt, 5,524 s at ss_cold,
5,321 s at ss_hot, 5,653 s at ff_hot and 4,729 s at the stretch point, 1.7 to 1.8 times the CPU
of the CI run of commit 26d3c29, with every figure the same as there; ff_cold met its known stop
at 10.303 ms after 1,489 and 1,278 s (640 s there). The whole `.ci/run` took 99 minutes on that
machine, over its 90-minute budget. The cost itself is the open CPU goal (system_cpu).
