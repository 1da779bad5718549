# Phase noise by source and the worst fractional spur per channel at tt, from the committed model
# parameters (estimates).
BUDGET_PARAMS ?= model/params/tt.txt

.PHONY: budget-plots

budget-plots: doc/phase_noise.png doc/frac_spurs.png

doc/phase_noise.png: $(BUDGET_PARAMS) tq/budget.py tq/plot_noise.py benches/isf.sp benches/noise_osc.sp benches/noise_cp.sp benches/noise_div.sp
	$(PYTHON) -m tq.plot_noise --params $(BUDGET_PARAMS) --out $@

doc/frac_spurs.png: $(BUDGET_PARAMS) tq/budget.py tq/plot_spurs.py
	$(PYTHON) -m tq.plot_spurs --params $(BUDGET_PARAMS) --out $@
