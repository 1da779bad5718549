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

# Every run of a check starts at once (one ngspice thread each), so the whole-loop run, which sets the
# length of CI, is not queued behind the short runs that come before it in the limits. The other
# configurations run beside it, and their output is printed once it ends.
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
