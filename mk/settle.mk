# Settling run with the fitted phase model (bench settle), one corner at a time outside signoff
SETTLE_CORNERS := tt slow fast

.PHONY: settle settle-corners settle-model

settle-model: build/settle/model/tq_phase.osdi

build/settle/model/tq_phase.osdi: model/tq_phase.va
	mkdir -p $(@D)
	openvaf $< -o $@

settle:
	$(PYTHON) -m tq.settlebench --corner tt --out build/settle/tt

settle-corners:
	mkdir -p build/settle
	@set -e; for corner in $(SETTLE_CORNERS); do \
	  $(PYTHON) -m tq.settlebench --corner $$corner --out build/settle/$$corner > build/settle/$$corner.log 2>&1; \
	done
