export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp
VENV := build/venv
PYTHON := $(VENV)/bin/python

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELLS := ptat_core front_end opamp sc_network switch_driver comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# The crossings configuration is a design run outside CI
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

.PHONY: all build python netlists logic conversion check tests signoff pending clean
.PHONY: design_runs duty_runs ratio_runs late_supply mode_change crossings

all: conversion

build: python netlists logic sizing layout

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
check: tests signoff pending

tests: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# DESIGN RUNS
# Long runs of the design review and the crossings, outside CI. Each run keeps its own folder
# under build/design_runs, and the results are recorded in the design-run note.
RUNS := build/design_runs
CROSSINGS := slow_cold_high,fast_hot_low,tt_passives_high,tt_passives_low
CROSSING_BENCHES := ptat_startup opamp_ac opamp_offset comparator_decision switch_timing sc_leakage vcm_kick integrator_charge

design_runs: duty_runs ratio_runs late_supply mode_change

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

mode_change: build
	signoff sim -j 1 signoff/gostherm.toml mode_change --corner tt --out $(RUNS)/mode_change

crossings: build
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim -j 1 signoff/crossings.toml $$bench --corner $(CROSSINGS) --out $(RUNS)/crossings_$$bench; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
