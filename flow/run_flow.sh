#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh  ORFS make in a run folder of its own
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$root/build/flow}
mkdir -p "$run"

# two threads at most, so that the flow shares the machine with the benches
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$(cd "$run" && pwd)" \
  NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
  YOSYS_EXE="$(command -v yosys)" "${@:2}"
