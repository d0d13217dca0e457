# ------------------------------------------------------------------------------
# Makefile.inc  Delay line layout and its LVS netlists
# ------------------------------------------------------------------------------

PYTHON_EXE    ?= python3
LAYOUT_SCRIPT := layout/tdc_line.py
LAYOUT_LEAVES := build/xschem/delay_cell.spice build/xschem/segment_gate.spice \
                 build/xschem/tap_buffer.spice
SLICE_PORTS   := CLK_P CLK_N RUN0 RUN_B0 HOLD TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 VDD VSS

.PHONY: layout
layout: build/layout/tdc_line.gds build/layout/tdc_line_lvs.spice \
        build/layout/tdc_slice.gds build/layout/tdc_slice_lvs.spice

# The script refuses to draw when a leaf netlist no longer matches its size tables.
build/layout/%.gds: $(LAYOUT_SCRIPT) $(LAYOUT_LEAVES)
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) $(LAYOUT_SCRIPT) $* $@

# Wire loads (cparasitic) are dropped because the extraction replaces them.
build/layout/tdc_line_lvs.spice: $(LAYOUT_LEAVES) spice/tdc_line.sp
	@mkdir -p build/layout
	cat $^ | grep -v cparasitic > $@

# The slice is cells 0 to 10 of the line (lead dummies and taps 0 to 8) on one
# segment gate, so cells 9 and 10 are moved from segment 1 to segment 0.
build/layout/tdc_slice_lvs.spice: $(LAYOUT_LEAVES) spice/tdc_line.sp
	@mkdir -p build/layout
	{ cat $(LAYOUT_LEAVES) | grep -v cparasitic; \
	  echo ".subckt tdc_slice $(SLICE_PORTS)"; \
	  grep -E '^x(gate0|cell([0-9]|10)|tap[0-8]|bal[0-8]) ' spice/tdc_line.sp \
	    | sed -e 's/ RUN1 / RUN0 /' -e 's/ RUN_B1 / RUN_B0 /' -e 's/ vh1 / vh0 /' -e 's/ vl1 / vl0 /'; \
	  echo ".ends tdc_slice"; } > $@

doc/tdc_line_layout.png: layout/snapshot.py build/layout/tdc_line.gds
	$(PYTHON_EXE) layout/snapshot.py build/layout/tdc_line.gds $@
