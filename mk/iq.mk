# Bench iq over mismatch samples at tt, outside CI (make -j3 iq-seeds). The seeds are our own and
# differ from signoff's. A failed seed keeps its log as seed_N.log.failed and fails the target.
IQ_SEEDS := $(shell seq 1001 1030)
IQ_SEEDS_DIR ?= build/iq_seeds
IQ_LOGS := $(foreach s,$(IQ_SEEDS),$(IQ_SEEDS_DIR)/seed_$(s).log)

.PHONY: iq-seeds

iq-seeds: $(IQ_SEEDS_DIR)/summary.txt

$(IQ_SEEDS_DIR)/summary.txt: $(IQ_LOGS)
	$(PYTHON) -m tq.iqbench --summary $^ --out $@

$(IQ_SEEDS_DIR)/seed_%.log:
	mkdir -p $(basename $@)
	$(PYTHON) -m tq.iqbench --corner tt --seed $* --out $(basename $@) > $@.failed 2>&1 && mv $@.failed $@
