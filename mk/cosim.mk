COSIM_VVP := build/cosim/tq_mash_cosim.vvp

.PHONY: cosim cosim-check

cosim: $(COSIM_VVP)

# ngspice's d_cosim loads this file by the path named in the deck's sim_args
$(COSIM_VVP): rtl/tq_mash_cosim.sv rtl/tq_mash.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s tq_mash_cosim -o $@ $^

cosim-check: $(COSIM_VVP)
	benches/run benches/mash_cosim.sp tt build/cosim/mash_cosim_tt
