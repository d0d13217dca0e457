# ------------------------------------------------------------------------------
# Makefile  LUZEM build, benches and tests
# ------------------------------------------------------------------------------

SHELL    := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS    := delay_cell segment_gate tap_buffer start_converter stop_comparator stop_tree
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

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include layout/Makefile.inc

.PHONY: build demo signoff tests test
build: netlists cosim layout

# whole circuit at typical, eight conversions and the rows they hold
DEMO_RUN := build/signoff/luzem.sim.top/spec/top/typical
demo: build
	@echo "whole circuit at typical: about 25 minutes of one core"
	@signoff sim signoff/luzem.toml top --corner typical > build/demo.log 2>&1 || { tail -20 build/demo.log; exit 1; }
	@python3 benches/demo_report.py $(DEMO_RUN)

# The configurations run side by side, so that the drawn line's checks overlap the
# long benches of the models configuration; each log is printed once both end.
# The drawn line's configuration takes one core, so that the whole-circuit runs,
# which set the length of the run, keep a core each.
export SIGNOFF_CORES_tdc_line := 1
signoff: build
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores_of=SIGNOFF_CORES_$$name; cores=$${!cores_of:-}; \
	  { signoff run $$config $${cores:+-j $$cores} > build/signoff-$$name.log 2>&1; \
	    echo $$? > build/signoff-$$name.status; } & \
	done; \
	wait; \
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/signoff-$$name.log; \
	  test "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

# Python packages that the benches, model and tests import
.PHONY: python-packages
python-packages:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

tests: python-packages logic-test
	python3 -m pytest -q tests

test: python-packages build signoff tests

# ------------------------------------------------------------------------------
# Block targets
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Conversion control logic
# ------------------------------------------------------------------------------

RTL := rtl/luzem_cosim.v rtl/luzem_control.sv rtl/luzem_encoder.sv rtl/luzem_readout.sv

.PHONY: cosim cosim-bus logic-test logic-lint start-corners
cosim: build/cosim/luzem_cosim.so build/cosim/bus_check.so

# vlnggen names each library after its first .v file and builds in the folder
# it is started from
build/cosim/luzem_cosim.so: $(RTL)
	@mkdir -p build/cosim && rm -rf build/cosim/luzem_cosim_obj_dir
	cd build/cosim && ngspice -- vlnggen --top-module luzem_cosim --build-jobs 1 \
	  -Wno-fatal $(RTL:%=../../%) > luzem_cosim.log 2>&1 || { tail -20 luzem_cosim.log; exit 1; }
	@test -f $@ || { tail -20 build/cosim/luzem_cosim.log; exit 1; }

build/cosim/bus_check.so: tests/logic/bus_check.v
	@mkdir -p build/cosim && rm -rf build/cosim/bus_check_obj_dir
	cd build/cosim && ngspice -- vlnggen --build-jobs 1 -Wno-fatal \
	  ../../tests/logic/bus_check.v > bus_check.log 2>&1 || { tail -20 bus_check.log; exit 1; }
	@test -f $@ || { tail -20 build/cosim/bus_check.log; exit 1; }

# bit order of the d_cosim vectors, with a counter in place of the logic
cosim-bus: build/cosim/bus_check.so
	@ngspice -b tests/logic/cosim_bus.sp 2>&1 | tee build/cosim/bus.log | grep -E '^bus_'
	@grep -q '^bus_index_errors = 0' build/cosim/bus.log && grep -q '^bus_edge_errors = 0' build/cosim/bus.log

logic-test:
	tests/logic/run_tests.sh build/logic/tests

logic-lint:
	verilator --lint-only -Wall --top-module luzem_cosim $(RTL)

# self-checking logic bench around the real-number model
logic-bench:
	tests/logic/run_logic.sh build/logic/bench

# OpenROAD flow of the logic and its figures; not in CI, because detailed
# routing does not converge yet (doc/failures.rst, section 9)
.PHONY: logic-bench flow
flow:
	flow/flow_bench.sh

# start converter skew and current at every corner
start-corners: build/xschem/start_converter.spice
	@for corner in typical slow_hot slow_cold fast_cold; do \
	  signoff sim signoff/luzem.toml start --corner $$corner | grep '^start'; \
	done
