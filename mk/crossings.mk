# Corner crossings, outside CI: each block's shortest bench at the corners the ranges allow
# (make -k -j4 crossings). A failed run keeps its log as NAME.log.failed.
CROSSINGS := slow_cold fast_hot_low fast_dev_slow_rc slow_dev_fast_rc
CROSSING_RUNS := osc pump cp_dc pfd_reset mmd_seq mmd_edge iq
CROSSING_LOGS := $(foreach c,$(CROSSINGS),$(foreach r,$(CROSSING_RUNS),build/crossings/$(c)/$(r).log))

# RUNS: corner, folder
run_osc = $(PYTHON) -m tq.oscbench --corner $(1) --out $(2)
run_pump = $(PYTHON) -m tq.pumpbench --corner $(1) --out $(2)
run_iq = $(PYTHON) -m tq.iqbench --corner $(1) --out $(2)
run_cp_dc = benches/run benches/cp_dc.sp $(1) $(2)
run_pfd_reset = benches/run benches/pfd_reset.sp $(1) $(2)
run_mmd_seq = benches/run benches/mmd_seq.sp $(1) $(2)
run_mmd_edge = benches/run benches/mmd_edge.sp $(1) $(2)

.PHONY: crossings

crossings: $(CROSSING_LOGS)
	@grep -H -E "^[a-z_0-9]+ = " $(CROSSING_LOGS) > build/crossings/figures.txt
	@echo "figures in build/crossings/figures.txt"

build/crossings/%.log:
	mkdir -p $(basename $@)
	$(call run_$(notdir $*),$(patsubst %/,%,$(dir $*)),$(basename $@)) > $@.failed 2>&1 && mv $@.failed $@
