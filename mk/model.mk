# Model parameter files from block runs at the three corners
MODEL_CORNERS := tt slow fast
MODEL_RUNS ?= build/modelmeas

.PHONY: model-params

model-params: $(foreach c,$(MODEL_CORNERS),model/params/$(c).txt)

model/params/%.txt: FORCE_MODEL_PARAMS
	$(PYTHON) -m tq.modelbench --corner $* --out $(MODEL_RUNS)/params_$* --blocks-only \
		--generator "make model-params" --params-out $@

.PHONY: FORCE_MODEL_PARAMS
FORCE_MODEL_PARAMS:
