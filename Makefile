PYTHON ?= python3
.DEFAULT_GOAL := all
include $(sort $(wildcard mk/*.mk))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop test unit signoff clean

all: cosim loop

# Typical lock on transistors, with its plot
loop:
	$(PYTHON) -m tq.loopbench --corner tt --out build/loop_tt
	$(PYTHON) -m tq.plot_lock build/loop_tt doc/lock_tt.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# signoff starts a check's runs (one ngspice thread each) in the order of the limits' rows, up to
# SIGNOFF_JOBS at once, and each later one as an earlier one ends. The whole-loop run comes after 29
# runs of the rows before it (osc, model, pump and iq at the three corners, model and iq at eight
# mismatch samples, cycles at tt), so it waits for the first of them to end. The other configurations
# run beside the main one, and their output is printed once it ends.
SIGNOFF_JOBS ?= 24
MAIN_CONFIG := signoff/tumblequad.toml

signoff:
	@mkdir -p build; status=0; runs=""; \
	for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		signoff run -j 4 $$config > build/signoff-$$name.out 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	signoff run -j $(SIGNOFF_JOBS) $(MAIN_CONFIG) || status=1; \
	for run in $$runs; do \
		wait $${run%%:*} || status=1; \
		cat build/signoff-$${run#*:}.out; \
	done; \
	exit $$status

clean:
	rm -rf build
