# Phase noise by source and the worst fractional spur per channel at tt, from the committed model
# parameters (estimates). The parameter file is not a prerequisite, because its own rule always
# reruns the block benches.
BUDGET_PARAMS ?= model/params/tt.txt

.PHONY: budget-plots

budget-plots:
	$(PYTHON) -m tq.plot_noise --params $(BUDGET_PARAMS) --out doc/phase_noise.png
	$(PYTHON) -m tq.plot_spurs --params $(BUDGET_PARAMS) --out doc/frac_spurs.png
