# tq_div2 drawn by klayout.db, and the schematic that its LVS reads
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot

layout: build/gds/tq_div2.gds build/gds/tq_div2.spice

build/gds/tq_div2.gds: layout/tq_div2.py
	$(LAYOUT_PYTHON) layout/tq_div2.py

# The estimated wire loads (ideal capacitors) stay in the cell for the schematic runs until the drawn
# block replaces it there, so LVS reads the cell without them.
build/gds/tq_div2.spice: cells/tq_div2.spice
	mkdir -p $(dir $@)
	sed '/^Cw/d' $< > $@

layout-plot: build/gds/tq_div2.gds
	$(LAYOUT_PYTHON) layout/plot.py

signoff: layout
