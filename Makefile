SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)

.PHONY: all whole build test pytest pending signoff clean

all: build

# WHOLE LOOP ON TRANSISTORS
# About 70 CPU minutes at ss, so it stays out of CI: make whole CORNER=ss
CORNER ?= tt
whole: build
	signoff sim benches/loop.toml loop --corner $(CORNER)

# BUILD FROM SOURCE
build: $(BUILD)/model/osc.osdi $(BUILD)/rtl/annlock_logic.vvp $(BUILD)/rtl/synth.log

$(BUILD)/model/osc.osdi: model/osc.va
	mkdir -p $(@D)
	openvaf $< -o $@

$(BUILD)/rtl/annlock_logic.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s annlock_logic -o $@ $(RTL)

$(BUILD)/rtl/synth.log: $(RTL)
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $@ -p "read_slang $(RTL); synth -top annlock_logic; stat"

# CI TEST
test: build pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# PHASE NOISE BY SOURCE
# One model run at the slow corner, where random jitter is judged, redraws the plot.
.PHONY: phase-noise
phase-noise: build
	signoff sim signoff/annlock.toml model --corner ss
	cp build/signoff/annlock.sim.model/spec/model/ss/phase_noise.png doc/phase_noise.png

# COLD STARTS OVER N, PHASE, OFFSET AND NOISE SEED
# Twenty-one starts at one corner, three at a time, and their note: make cold-starts CORNER=ss
.PHONY: cold-starts
cold-starts: build
	signoff sim benches/cold_starts.toml cold_starts --corner $(CORNER)
	cp build/signoff/cold_starts.sim.cold_starts/spec/cold_starts/$(CORNER)/cold-starts.md doc/cold-starts-$(CORNER).md
