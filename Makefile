# ==============================================================================
# Makefile : pitquad main job, tests and sign-off
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt
TUNING_CORNERS := tt slow fast
BUILD  := build
.DEFAULT_GOAL := all
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/matplotlib

.PHONY: all loop tuning noise check test signoff pending clean

DEPS := $(BUILD)/requirements.done

$(DEPS): requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: typical-corner loop, lock plot, tuning curves of every corner, phase noise
# ------------------------------------------------------------------------------
all: loop tuning noise

loop: $(DEPS)
	$(PYTHON) bench/loop.py --corner $(CORNER) --plot --out $(BUILD)/loop/$(CORNER)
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
# Tests and sign-off
# ------------------------------------------------------------------------------
check: test signoff pending

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

# On a failed run the benches' own output is printed, since a CI log keeps only its tail.
signoff:
	signoff run signoff/pitquad.toml || { \
	    for log in $(BUILD)/signoff/pitquad/spec/*/*/command.log; do \
	        echo "== $$log"; tail -n 8 "$$log"; done; exit 1; }

pending:
	@echo "== signoff/pending: rows and parts not yet met or built =="
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
