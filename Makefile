# fathomreadout: build, tests and sign-off.
#   make            build what the benches need (the sequencer for d_cosim)
#   make test       the project's own tests, then signoff run on each configuration
#   make chain      the whole chain at tt on all three ranges, each range's gain error
#   make check      the project's own tests only (the measurement code's)
#   make crossings  each block's shortest bench at the crossing corners (outside CI): doc/crossings.md
#   make layout     build/layout/int_core.gds from layout/int_core.py (klayout.db), and
#                   int_core's sub-blocks for stabint
#   make layout-png doc/int_core_layout.png from that GDS
#   make plots      the datasheet's plots from the benches' and the model's output (doc/*.png)
#   make budget [SCALE=x]  the CI budget by deck from the last make test's runs (tools/ci_budget.py):
#                   windows, CPU-seconds a window, CPU-minutes, and scaled by SCALE to another machine
#   make results RUN="..."  the results table of doc/datasheet.md and README.md from the last
#                   `make test` (build/signoff/fathomreadout/spec), labelled with RUN
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
RTL := rtl/sequencer.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# a Python with the klayout module
KLPY ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl layout layout-png check pytest seqbench seqreset seqflow test signoff chain crossings clean \
	plots noise-png results budget

all: rtl

rtl: $(BUILD)/rtl/seq_cosim.vvp

$(BUILD)/rtl/seq_cosim.vvp: $(RTL) rtl/seq_cosim.v
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ -s seq_cosim $(RTL) rtl/seq_cosim.v

$(BUILD)/rtl/tb_sequencer.vvp: $(RTL) rtl/tb/tb_sequencer.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s tb_sequencer $(RTL) rtl/tb/tb_sequencer.sv

$(BUILD)/rtl/tb_reset.vvp: $(RTL) rtl/tb/tb_reset.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s tb_reset $(RTL) rtl/tb/tb_reset.sv

# the logic benches print "failures = N" and "unknown_outputs = N"
seqbench: $(BUILD)/rtl/tb_sequencer.vvp
	vvp -n $<

seqreset: $(BUILD)/rtl/tb_reset.vvp
	vvp -n $<

seqflow:
	bash flow/run.sh

layout: $(BUILD)/layout/int_core.gds $(BUILD)/cells/int_core_parts.spice

$(BUILD)/layout/int_core.gds: layout/int_core.py
	$(KLPY) layout/int_core.py

# int_core's sub-blocks without its top subcircuit: stabint's CMFB-loop cases use them
$(BUILD)/cells/int_core_parts.spice: cells/int_core.spice
	@mkdir -p $(BUILD)/cells
	sed '/^\.subckt int_core /,/^\.ends int_core$$/d' $< > $@

layout-png: $(BUILD)/layout/int_core.gds tools/layout_png.py
	$(KLPY) tools/layout_png.py $(BUILD)/layout/int_core.gds doc/int_core_layout.png

# the 1 nA range's noise estimate, spectrum and running integral, from the noise1n bench at tt:
# the last `make test`'s run folder if there is one, else a signoff sim of that bench
SPEC := $(BUILD)/signoff/fathomreadout/spec
noise-png:
	@d=$(SPEC)/noise1n/tt; \
	if [ ! -f $$d/run.log ]; then \
	  signoff sim signoff/fathomreadout.toml noise1n --corner tt && \
	  d=$(BUILD)/signoff/fathomreadout.sim.noise1n/spec/noise1n/tt; fi; \
	$(PYTHON) tools/plot_noise.py $$d doc/noise_1n_bench.png "tt, int_core extracted, others schematic, $(or $(RUN),$$d)"

plots: noise-png layout-png

results:
	@test -n "$(RUN)" || { echo 'make results: name the run, RUN="CI run of COMMIT, DATE"'; exit 1; }
	$(PYTHON) tools/results_table.py signoff/fathomreadout.toml $(SPEC) "$(RUN)" doc/datasheet.md README.md

budget:
	$(PYTHON) tools/ci_budget.py $(BUILD)/signoff tools/ci_windows.txt $(or $(SCALE),1)

pytest:
	$(PYTHON) -m pytest -q tests

check: rtl pytest

# every configuration in signoff/, whole; only a last line of SIGNOFF PASS is signed off
signoff: rtl layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: check signoff

chain: rtl layout
	signoff sim signoff/fathomreadout.toml chain3 --corner tt

crossings: rtl layout
	bash tools/crossings.sh

clean:
	rm -rf $(BUILD)
