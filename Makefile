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
# length of CI, is not queued behind the short runs that come before it in the limits.
SIGNOFF_JOBS ?= 24

signoff:
	@set -e; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config; done

clean:
	rm -rf build
