RTL_SOURCES := $(filter-out rtl/tq_mash_cosim.sv,$(sort $(wildcard rtl/tq_*.sv)))

.PHONY: rtl-lint rtl-synth reset

rtl-lint:
	verilator --lint-only -Wall --top-module tq_digital $(RTL_SOURCES)

# A quick generic synthesis for latches and warnings, not the kit's flow
rtl-synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL_SOURCES) --top tq_digital; synth -top tq_digital; select -assert-none t:\$$dlatch t:\$$_DLATCH_* t:\$$sr; stat"

reset:
	$(PYTHON) -m tq.resetbench --out build/reset
