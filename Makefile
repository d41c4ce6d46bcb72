# himmel-flip: build, main job and tests. Run from the project's root.
#   make                  the leaf cells' netlists (xschem) and the sequencer's (Yosys on the kit's cells)
#   make system           the whole-circuit bench at tt, printing its figures (the main job)
#   make check            the tests: pytest, then signoff run on each configuration in signoff/
#   make seq-slice        the sequencer alone on transistors, a 100 us clocked slice at tt
#   make seq-equivalence  the sequencer's XSPICE view against its RTL

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
KIT      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB      := build/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cells seq seq-equivalence seq-energy system seq-slice check test signoff clean

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))

all: cells seq

# leaf cells: cells/NAME.sch (with its symbol cells/NAME.sym) -> build/cells/NAME.spice
cells: $(CELLS:%=build/cells/%.spice)

$(CELLS:%=build/cells/%.spice): $(wildcard cells/*.sch cells/*.sym) tools/netlist_cells.sh
	sh tools/netlist_cells.sh build/cells

seq: build/seq/seq.spice build/seq/seq_xspice.spice build/bench/seq_energy_clock.inc build/bench/stage_marks.inc \
     build/bench/maxsel_marks.inc build/bench/system_guard.inc \
     build/bench/powerup_marks.inc

$(LIB): $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(dir $@)
	cp $< $@

build/seq/seq.json: rtl/seq.sv flow/synth.ys $(LIB)
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -s flow/synth.ys

build/seq/seq.spice: build/seq/seq.json tools/netlist2spice.py
	python3 tools/netlist2spice.py $< rtl/seq.sv $(KIT)/spice/sg13g2_stdcell.spice $@

# the same netlist as XSPICE gates behind its port cells, for the whole-circuit run
build/seq/seq_xspice.spice: build/seq/seq.json tools/netlist2xspice.py tools/netlist2spice.py rtl/sg13g2_xspice.spice
	python3 tools/netlist2xspice.py $< rtl/seq.sv $(KIT)/spice/sg13g2_stdcell.spice rtl/sg13g2_xspice.spice $@ dense=sp,sn,a,bp,bn clk clk_req

# the XSPICE view against the RTL on tests/cases/seq_equivalence.txt, and each cell's event view
seq-equivalence: seq
	python3 -m pytest -q -s tests/test_seq_xspice.py tests/test_sg13g2_xspice.py

# signoff sim prints nothing until the end: poll the CPU that each run has taken (progress.txt, benches/system.py)
system: cells seq
	rm -rf build/system-tt
	signoff sim signoff/himmel_flip.toml system --corner tt --out build/system-tt & job=$$!; \
	while kill -0 $$job 2>/dev/null; do \
	  sleep 60; cat build/system-tt/spec/system/*/progress.txt 2>/dev/null; \
	done; wait $$job

# time-step marks after the logic edges of benches ls and pwrstage (tools/edge_marks.py)
build/bench/stage_marks.inc: tools/edge_marks.py
	mkdir -p build/bench
	python3 tools/edge_marks.py vmk mk 0.25 80 2.1 3.1 4.085 5.0 5.1 12.1 > $@

# time-step marks after the logic edges of bench maxsel's part 1 (tools/edge_marks.py)
build/bench/maxsel_marks.inc: tools/edge_marks.py
	mkdir -p build/bench
	python3 tools/edge_marks.py vmk mk 0.25 80 20.0 21.0 22.04 22.2 22.3 29.3 29.4 > $@

# the whole-circuit run's step guard around slow comparators' decisions, from 40 us on, after
# the power-up's own marks (tools/step_guard.py)
build/bench/system_guard.inc: tools/step_guard.py benches/system_guard.txt
	mkdir -p build/bench
	python3 tools/step_guard.py benches/system_guard.txt 40 > $@

# time-step marks over the whole circuit's power-up, 20 ns apart from 0 to 34 us (bench system)
build/bench/powerup_marks.inc: tools/edge_marks.py
	mkdir -p build/bench
	python3 tools/edge_marks.py vpum pum 20 1700 0 > $@

# the sequencer's energy per clock edge and its leakage, on transistors (bench seq_energy)
build/bench/seq_energy_clock.inc: tools/clock_pwl.py
	mkdir -p build/bench
	python3 tools/clock_pwl.py vclk osc 250 0.2 4750 250 > $@

seq-energy: seq
	signoff sim signoff/himmel_flip.toml seq_energy --corner tt --out build/seq-energy-tt

# the sequencer alone on transistors, 100 us clocked from reset (about an hour of CPU a corner)
build/bench/clock_200ps.inc: tools/clock_pwl.py
	mkdir -p build/bench
	python3 tools/clock_pwl.py vosc osc 250 0.2 100000 > $@

seq-slice: seq build/bench/clock_200ps.inc
	signoff sim signoff/himmel_flip.toml seq_slice --corner tt --out build/seq-slice-tt

test:
	python3 -m pytest -q tests

signoff: cells seq
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
