#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow_bench.sh  routed figures of luzem_control
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
library=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow_bench: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

for tool in make openroad yosys; do
  command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not point at the flow"
rules=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
for file in "$rules" "$library"/sg13g2_stdcell_{slow_1p08V_125C,fast_1p32V_m40C,typ_1p20V_25C}.lib; do
  [ -f "$file" ] || fail "missing file: $file"
done

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# A run folder that already holds the routed design is reused as it stands,
# because make finds every step up to date.
mkdir -p "$run"
run=$(cd "$run" && pwd)
TIMEFORMAT='%R %U %S'
{ time "$root/flow/run_flow.sh" "$run" route > "$run/flow.log" 2>&1; } 2> "$run/flow.time" ||
  { tail -20 "$run/flow.log"; fail "the flow stopped, see $run/flow.log"; }
read -r wall user system < <(tail -1 "$run/flow.time") || fail "no time of the flow"

results=$run/results/ihp-sg13g2/luzem_control/base
logs=$run/logs/ihp-sg13g2/luzem_control/base
[ -f "$results/5_route.odb" ] || fail "no routed database in $results"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

declare -A libs=(
  [slow]=$library/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$library/sg13g2_stdcell_fast_1p32V_m40C.lib
  [typ]=$library/sg13g2_stdcell_typ_1p20V_25C.lib
)

for corner in slow fast typ; do
  LUZEM_CORNER=$corner LUZEM_LIB=${libs[$corner]} LUZEM_ODB=$results/5_route.odb \
  LUZEM_SDC=$root/flow/luzem_control.sdc LUZEM_RULES=$rules LUZEM_SPEF=$run/report_$corner.spef \
    openroad -no_init -exit -threads 1 "$root/flow/report.tcl" > "$run/report_$corner.log" 2>&1 ||
    { tail -20 "$run/report_$corner.log"; fail "timing at $corner stopped, see $run/report_$corner.log"; }
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# exactly one line of each name, from the report that carries it
take() {
  local name=$1 report=$2 lines
  lines=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$report" || true)
  [ "$(printf '%s' "$lines" | grep -c .)" = 1 ] || fail "no single line $name in $report"
  echo "$lines"
}

for corner in slow fast; do
  take "setup_slack_${corner}_ns" "$run/report_$corner.log"
  take "hold_slack_${corner}_ns" "$run/report_$corner.log"
done

violations=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1 | grep -oE '[0-9]+$') ||
  fail "no violation count in $logs/5_2_route.log"
echo "route_violations = $violations"

take logic_current_ma "$run/report_typ.log"
take cells "$run/report_typ.log"
for corner in slow fast; do
  for clock in clk stopped; do
    take "${clock}_insertion_min_${corner}_ns" "$run/report_$corner.log"
    take "${clock}_insertion_max_${corner}_ns" "$run/report_$corner.log"
  done
done
echo "flow_wall_s = $wall"
awk -v user="$user" -v system="$system" 'BEGIN { printf "flow_cpu_s = %.1f\n", user + system }'
