PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR := /tmp

SEQ := build/seq
SEQ_NETLIST := $(SEQ)/skaref_seq.spice
CORNER ?= tt
# shorter cycles of the same RTL, in clocks, as python/skaref/spice.py states them: BENCH_CYCLE
# for the in-service runs through d_cosim, GATE_CYCLE for the system bench's gate run
CYCLES := $(shell $(PYTHON) -c 'from skaref.spice import BENCH_CYCLE, GATE_CYCLE; print(BENCH_CYCLE, GATE_CYCLE)')
BENCH_CYCLE := $(word 1,$(CYCLES))
GATE_CYCLE := $(word 2,$(CYCLES))
$(if $(GATE_CYCLE),,$(error python/skaref/spice.py gave no cycles; is numpy installed?))
SEQ_SHORT := $(SEQ)/cycle$(GATE_CYCLE)

.PHONY: all system netlist pytest logic flow signoff test bench layout layout_png plot_runs plots clean

all: system

# SEQUENCER GATES
$(SEQ)/skaref_seq.json: rtl/skaref_seq.sv scripts/synth.tcl
	mkdir -p $(SEQ)
	yosys -q -c scripts/synth.tcl > $(SEQ)/synth.log

$(SEQ_SHORT)/skaref_seq.json: rtl/skaref_seq.sv scripts/synth.tcl
	mkdir -p $(SEQ_SHORT)
	SEQ_OUT=$(SEQ_SHORT) SEQ_CYCLE=$(GATE_CYCLE) yosys -q -c scripts/synth.tcl > $(SEQ_SHORT)/synth.log

$(SEQ_NETLIST) $(SEQ_SHORT)/skaref_seq.spice: %/skaref_seq.spice: %/skaref_seq.json python/skaref/hdnetlist.py
	$(PYTHON) -m skaref.hdnetlist $< $@ --top skaref_seq --ports "clk en on conn smp byp ready"

# Short whole-macro runs may co-simulate the same RTL through d_cosim
COSIM := build/cosim
$(COSIM)/skaref_seq_cosim.vvp: rtl/skaref_seq_cosim.sv rtl/skaref_seq.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -Wno-timescale -s skaref_seq_cosim -o $@ $^

$(COSIM)/cycle$(BENCH_CYCLE)/skaref_seq_cosim.vvp: rtl/skaref_seq_cosim.sv rtl/skaref_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s skaref_seq_cosim -P skaref_seq_cosim.CYCLE=$(BENCH_CYCLE) -o $@ $^

$(COSIM)/skaref_seq_cosim.spice: $(COSIM)/skaref_seq_cosim.vvp python/skaref/cosim.py
	$(PYTHON) -m skaref.cosim $(CURDIR)/$< $@

netlist: $(SEQ_NETLIST) $(SEQ_SHORT)/skaref_seq.spice $(COSIM)/skaref_seq_cosim.spice \
	$(COSIM)/cycle$(BENCH_CYCLE)/skaref_seq_cosim.vvp

# MAIN JOB
system: netlist layout
	signoff sim signoff/skaref.toml system --corner $(CORNER)

bench: netlist layout
	signoff sim signoff/skaref.toml $(BENCH) --corner $(CORNER)

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/skaref_sh.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/skaref_sh.gds

# the layout plot of the documents, from the built GDS, with a Python that has the klayout module
layout_png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/skaref_sh.gds doc/skaref_sh_layout.png

# DATASHEET PLOTS
# plot_runs makes the runs that the plots are drawn from; the model run gives the 200 draws
PLOT_RUNS ?= build/plots
PLOT_FIXED := $(PLOT_RUNS)/fixed_nom/spec/fixed/tt_temp_27.0_vdd_2.8/service_up

plot_runs: netlist layout
	for corner in tt slow fast; do \
	  signoff sim signoff/skaref.toml tc --corner $$corner --out $(PLOT_RUNS)/tc_$$corner && \
	  signoff sim signoff/skaref.toml line --corner $$corner --out $(PLOT_RUNS)/line_$$corner || exit 1; \
	done
	signoff sim signoff/skaref.toml fixed --corner tt --at temp=27 --at vdd=2.8 --out $(PLOT_RUNS)/fixed_nom
	signoff sim signoff/skaref.toml trim --corner tt --samples 30 --out $(PLOT_RUNS)/trim_tt
	signoff sim signoff/skaref.toml model --corner tt --out $(PLOT_RUNS)/model_tt

plots:
	$(PYTHON) scripts/plots.py --tc $(PLOT_RUNS)/tc_tt $(PLOT_RUNS)/tc_slow $(PLOT_RUNS)/tc_fast \
	  --line $(PLOT_RUNS)/line_tt $(PLOT_RUNS)/line_slow $(PLOT_RUNS)/line_fast \
	  --startup $(PLOT_FIXED) --cycle $(PLOT_FIXED) --trim $(PLOT_RUNS)/trim_tt \
	  --model $(PLOT_RUNS)/model_tt --out doc/plots

# TESTS
pytest: netlist
	$(PYTHON) -m pytest -q tests

logic:
	bash benches/logic.sh

flow:
	bash scripts/flow.sh

# signoff runs a bench command on each core, and each command starts its ngspice runs only while
# fewer ngspice processes than cores are running (python/skaref/spice.py)
signoff: netlist layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/skaref.toml
	signoff run signoff/skaref_sh.toml

test: pytest logic signoff

clean:
	rm -rf build
