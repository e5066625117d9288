# fathomreadout: build, tests and sign-off.
#   make            build what the benches need (the sequencer for d_cosim)
#   make test       the project's own tests, then signoff run on each configuration
#   make chain      the whole chain at tt on all three ranges, each range's gain error
#   make check      the project's own tests only (the measurement code's)
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
RTL := rtl/sequencer.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl check pytest seqbench seqreset seqflow test signoff chain clean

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

pytest:
	$(PYTHON) -m pytest -q tests

check: rtl pytest

# every configuration in signoff/, whole; only a last line of SIGNOFF PASS is signed off
signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: check signoff

chain: rtl
	signoff sim signoff/fathomreadout.toml chain3 --corner tt

clean:
	rm -rf $(BUILD)
