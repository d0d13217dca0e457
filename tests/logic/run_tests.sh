#!/bin/bash
# -----------------------------------------------------------------------------
# run_tests.sh  luzem_control RTL tests in Icarus
# -----------------------------------------------------------------------------

set -u
here=$(dirname "$0")
root=$here/../..

only_reset=0
if [ "${1:-}" = "--reset" ]; then
  only_reset=1
  shift
fi
out=${1:-${SIGNOFF_DIR:-$root/build/logic/tests}}
mkdir -p "$out"
rtl="$root/rtl/luzem_control.sv $root/rtl/luzem_encoder.sv $root/rtl/luzem_readout.sv"

# Icarus reports its partial sensitivity of always_comb on constant selects,
# which is harmless here, so that note is filtered.
build() {
  rm -f "$out/$1"
  iverilog -g2012 -o "$out/$1" "$here/$1.sv" $rtl 2>&1 | grep -v 'sorry: constant selects'
  [ -x "$out/$1" ] || { echo "build of $1 failed"; exit 1; }
}

# reset
build tb_reset
vvp -n "$out/tb_reset" > "$out/reset.log" 2>&1
unknown=$(sed -n 's/^unknown_outputs = //p' "$out/reset.log")
[ -n "$unknown" ] || { echo "reset test printed no figure"; exit 1; }
if [ $only_reset -eq 1 ]; then
  echo "unknown_outputs = $unknown"
  exit 0
fi
printf '%-24s %s\n' reset "$unknown"

# stop sweeps, one line of cases.txt each
build tb_control
total=0
cases=0
while read -r name arguments; do
  case "$name" in ''|'#'*) continue ;; esac
  log="$out/$name.log"
  vvp -n "$out/tb_control" $arguments > "$log" 2>&1
  failures=$(sed -n 's/^failures = //p' "$log")
  [ -n "$failures" ] || failures=1
  printf '%-24s %s\n' "$name" "$failures"
  total=$((total + failures))
  cases=$((cases + 1))
done < "$here/cases.txt"

echo "cases = $cases"
echo "failures = $total"
echo "unknown_outputs = $unknown"
[ "$total" -eq 0 ] && [ "$unknown" -eq 0 ]
