# ==============================================================================
# Makefile : pitquad main job, tests and sign-off
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt
TUNING_CORNERS := tt slow fast
BUILD  := build
.DEFAULT_GOAL := all
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/matplotlib

# One store of kept ngspice runs for the benches and for the faults, which run in
# copies of the project, so that a fault simulates only the decks its patch changes
export PITQUAD_MEMO ?= $(CURDIR)/$(BUILD)/memo

.PHONY: all loop tuning noise layout layout-plot flow crossings vco-stretch check test signoff pending clean

DEPS := $(BUILD)/requirements.done

$(DEPS): requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: loop, tuning curves, phase noise and the divider's layout plot
# ------------------------------------------------------------------------------
all: loop tuning noise layout-plot

loop: $(DEPS)
	$(PYTHON) bench/loop.py whole --corner $(CORNER) --plot --out $(BUILD)/loop/$(CORNER)
	mkdir -p doc/plots && cp $(BUILD)/loop/$(CORNER)/lock.png doc/plots/lock_$(CORNER).png

tuning: $(DEPS)
	mkdir -p doc/plots
	for corner in $(TUNING_CORNERS); do \
	    $(PYTHON) bench/vco.py --corner $$corner --out $(BUILD)/vco/$$corner --plot || exit 1; \
	    cp $(BUILD)/vco/$$corner/tuning.png doc/plots/tuning_$$corner.png; done

noise: $(DEPS)
	$(PYTHON) bench/noise.py --corner $(CORNER) --plot --out $(BUILD)/noise/$(CORNER)
	mkdir -p doc/plots && cp $(BUILD)/noise/$(CORNER)/phase_noise.png doc/plots/phase_noise_$(CORNER).png

# ------------------------------------------------------------------------------
# Block testbenches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
crossings: $(DEPS)
	$(PYTHON) bench/crossings.py --out $(BUILD)/crossings --doc doc/crossings.rst

# ------------------------------------------------------------------------------
# VCO bench against twice its waits and ramps, outside CI
# ------------------------------------------------------------------------------
# make vco-stretch CORNER=slow TEMP=125 runs the bench plainly and with
# --stretch 2 and prints each figure's move; it fails on a move of 3 % or more.
TEMP ?=
STRETCH_DIR = $(BUILD)/vco_stretch/$(CORNER)$(if $(TEMP),_$(TEMP))

vco-stretch: $(DEPS)
	mkdir -p $(STRETCH_DIR)
	$(PYTHON) bench/vco.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) --out $(STRETCH_DIR)/plain >$(STRETCH_DIR)/plain.log
	$(PYTHON) bench/vco.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) --stretch 2 --out $(STRETCH_DIR)/stretched >$(STRETCH_DIR)/stretched.log
	$(PYTHON) bench/stretch.py $(STRETCH_DIR)/plain.log $(STRETCH_DIR)/stretched.log >$(STRETCH_DIR)/moves.txt; \
	    status=$$?; cat $(STRETCH_DIR)/moves.txt; exit $$status

# ------------------------------------------------------------------------------
# Drawn divider: GDS from Magic and its plot
# ------------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 after a script error, so the GDS is removed first and must be
# written again.
layout:
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/div2.gds
	$(MAGIC) layout/div2.tcl </dev/null >$(BUILD)/layout/magic.log 2>&1
	@test -s $(BUILD)/layout/div2.gds || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }

layout-plot: layout
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/div2.gds doc/plots/layout_div2.png 900

# ------------------------------------------------------------------------------
# Control logic through ORFS on sky130hd; FLOW_CORES sets the flow's cores
# ------------------------------------------------------------------------------
flow:
	flow/run.sh $(BUILD)/flow

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: test signoff pending

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

# The PLL's benches simulate the drawn divider's extraction, so its GDS comes first.
# On a failed run the benches' own output is printed, since a CI log keeps only its tail.
signoff: layout
	signoff run signoff/div2.toml
	signoff run signoff/pitquad.toml || { \
	    for log in $(BUILD)/signoff/pitquad/spec/*/*/command.log; do \
	        echo "== $$log"; tail -n 8 "$$log"; done; exit 1; }

pending:
	@echo "== signoff/pending: rows and parts not yet met or built =="
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
