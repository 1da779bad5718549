# Oscillator start-up at the fast corners, outside CI: the loop's oscillator deck at every band and
# three tuning voltages (make -jN startup). A run that fails keeps its log as NAME.failed.
STARTUP_DIR ?= build/startup
STARTUP_CORNERS := fast fast_hot_low
STARTUP_BANDS := $(shell seq -w 0 31)
STARTUP_TUNES := low mid high
STARTUP_RUNS := $(foreach c,$(STARTUP_CORNERS),$(foreach b,$(STARTUP_BANDS),$(foreach v,$(STARTUP_TUNES),$(STARTUP_DIR)/$(c)/b$(b)_$(v).done)))
STARTUP_DEPS := $(wildcard cells/*.spice cells/top/*.spice) benches/loop_osc.sp benches/osc_load.spice benches/mixer_load.spice

# TUNING VOLTAGES
vtune_low = 0.35
vtune_mid = {vdd/2}
vtune_high = {vdd-0.35}

.PHONY: startup

startup: $(STARTUP_RUNS)
	@for done in $(STARTUP_RUNS); do \
		run=$${done%.done}; \
		if [ -f $$run.log ]; then echo "$$run $$(grep '^f_vco = ' $$run.log)"; \
		else echo "$$run failed: $$(head -n 1 $$run.failed)"; fi; \
	done > $(STARTUP_DIR)/summary.txt
	@echo "$$(grep -c ' f_vco = ' $(STARTUP_DIR)/summary.txt) of $(words $(STARTUP_RUNS)) started; $(STARTUP_DIR)/summary.txt"

# The band's leading zero goes, since the deck reads band as a number. The runs put the varactors on
# the kit's RF model (rfmode=1) at a 4 ps step, because at the loop's 10 ps step that model stops the
# time step at fast during start-up.
$(STARTUP_DIR)/%.done: $(STARTUP_DEPS)
	@mkdir -p $(dir $@)
	@rm -f $(basename $@).log $(basename $@).failed
	benches/run benches/loop_osc.sp $(patsubst %/,%,$(dir $*)) $(basename $@) \
		band=$(shell echo $(notdir $*) | sed 's/^b0*\([0-9][0-9]*\)_.*/\1/') \
		vtune0=$(vtune_$(lastword $(subst _, ,$(notdir $*)))) rfmode=1 maxstep=4p \
		> $(basename $@).failed 2>&1 && mv $(basename $@).failed $(basename $@).log; touch $@
