# ------------------------------------------------------------------------------
# Makefile  LUZEM build, benches and tests
# ------------------------------------------------------------------------------

SHELL    := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS    := delay_cell tap_buffer start_converter stop_comparator stop_tree
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists
all: netlists

# schematic netlists
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
