export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp
VENV := build/venv
PYTHON := $(VENV)/bin/python

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELLS := ptat_core front_end opamp sc_network switch_driver comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# The crossings and power-up mismatch configurations are design runs outside CI
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml signoff/powerup_mismatch.toml,$(wildcard signoff/*.toml))

.PHONY: all build python netlists logic model conversion check tests signoff pending clean
.PHONY: design_runs duty_runs ratio_runs late_supply mode_change bias_dip powerup_mismatch crossings packet_runs

all: conversion

build: python netlists logic model sizing layout

# PYTHON PACKAGES
# The project's scripts run in a virtual environment of their own, so that a
# fresh machine needs nothing but the interpreter.
python: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/devices/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem -N $*.spice $<
	@test -s $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: xschem lost symbols"; rm $@; exit 1; }

# LOGIC
logic: build/logic/conversion_control_128.vvp build/logic/conversion_control.spice

build/logic/conversion_control_128.vvp: rtl/conversion_control.sv rtl/conversion_control_128.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/logic/conversion_control_gates.json: rtl/conversion_control.sv flow/synth_stdcell.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth_stdcell.tcl

build/logic/conversion_control.spice: build/logic/conversion_control_gates.json flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $(KIT_CELLS) --top conversion_control -o $@

# MODEL
# model_trim runs 204 full conversions of the model in each sample, so the model is built once
# here with Verilator, which runs a conversion about ten times faster than Icarus.
MODEL_SOURCES := rtl/conversion_control.sv model/gostherm_analog.sv model/model_tb.sv

model: build/model/model_4096

build/model/model_4096: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -Wno-ZERODLY --top-module model_tb --Mdir build/model/obj -o model_4096 \
	  $^ > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/model_4096 $@

include sizing/sizing.mk
include layout/layout.mk
include doc/doc.mk
include flow/flow.mk
include model/model.mk

# MAIN JOB
conversion: build
	signoff sim signoff/gostherm.toml conversion_fast --corner tt | tee build/conversion_tt.log
	$(PYTHON) model/nominal_line.py build/conversion_tt.log

# CHECKS
# .ci/run starts the tests and the configurations side by side with make -j.
# signoff hands out its runs in the order of the locked rows, and the 30
# model_trim samples come first, so the macro's configuration takes 40 runs at
# once: the transistor conversions, its longest runs, start at once beside the
# samples, whose simulations run niced and mostly wait for their corner's shared
# packet run. The drawn core's configuration takes 8.
SIGNOFF_RUNS ?= 40
CORE_RUNS ?= 8
signoff-core: SIGNOFF_RUNS = $(CORE_RUNS)

check: tests signoff
	@$(MAKE) --no-print-directory pending

tests: build
	$(PYTHON) -m pytest -q tests

signoff: $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%: build
	signoff run -j $(SIGNOFF_RUNS) signoff/$*.toml

# DESIGN RUNS
# Long runs of the design review and the crossings, outside CI. Each run keeps its own folder
# under build/design_runs, and the results are recorded in the design-run note.
RUNS := build/design_runs
CROSSINGS := slow_cold_high,fast_hot_low,tt_passives_high,tt_passives_low
CROSSING_BENCHES := ptat_startup opamp_ac opamp_offset comparator_decision switch_timing sc_leakage vcm_kick integrator_charge

design_runs: duty_runs ratio_runs late_supply mode_change bias_dip packet_runs

# The 55% run stops with 'timestep too small' on the PTAT core's Q2, so 54.9% is run as well
duty_runs: build
	@for duty in 0.45 0.5 0.549 0.55; do \
	  signoff sim -j 1 signoff/gostherm.toml conversion_fast --corner slow_cold --at duty=$$duty --out $(RUNS)/duty_$$duty; \
	done

ratio_runs: build
	@for mode in 1 0; do for duty in 0.45 0.5 0.55; do \
	  signoff sim -j 1 signoff/gostherm.toml integrator_ratio --corner slow_cold --at mode=$$mode --at duty=$$duty \
	    --out $(RUNS)/ratio_$${mode}_$$duty; \
	done; done

late_supply: build
	signoff sim -j 1 signoff/gostherm.toml late_supply --corner tt --out $(RUNS)/late_supply

powerup_mismatch: build
	signoff sim -j 2 signoff/powerup_mismatch.toml powerup --out $(RUNS)/powerup_mismatch

bias_dip: build
	signoff sim -j 1 signoff/gostherm.toml bias_dip --corner tt --out $(RUNS)/bias_dip

mode_change: build
	signoff sim -j 1 signoff/gostherm.toml mode_change --corner tt --out $(RUNS)/mode_change

# model_trim at tt over 10 samples with each sample's own packet runs, and as CI runs it, with the
# corner's nominal packet runs and each sample's capacitor ratios (see the model note)
packet_runs: build
	signoff sim -j 2 signoff/gostherm.toml model_trim --corner tt --samples 10 --at own_packets=1 \
	  --out $(RUNS)/model_trim_own_packets
	signoff sim -j 2 signoff/gostherm.toml model_trim --corner tt --samples 10 --out $(RUNS)/model_trim_shared_packets

crossings: build
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim -j 1 signoff/crossings.toml $$bench --corner $(CROSSINGS) --out $(RUNS)/crossings_$$bench; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
