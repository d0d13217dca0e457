#!/bin/bash
# -----------------------------------------------------------------------------
# run_logic.sh  luzem_control logic bench on the core model
# -----------------------------------------------------------------------------

set -u
here=$(dirname "$0")
root=$here/../..
out=${1:-${SIGNOFF_DIR:-$root/build/logic/bench}}
mkdir -p "$out" || { echo "cannot make $out"; exit 1; }

command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "iverilog or vvp missing"; exit 1; }

# Icarus reports its partial sensitivity of always_comb on constant selects,
# which is harmless here, so that note is filtered.
rm -f "$out/tb_logic"
iverilog -g2012 -o "$out/tb_logic" "$here/tb_logic.sv" \
  "$root/model/luzem_model.sv" "$root/model/luzem_core_model.sv" \
  "$root/rtl/luzem_control.sv" "$root/rtl/luzem_encoder.sv" "$root/rtl/luzem_readout.sv" \
  2>&1 | grep -v 'sorry: constant selects'
[ -x "$out/tb_logic" ] || { echo "build of tb_logic failed"; exit 1; }

# Jitter is off, so that every known answer is exact.
total=0
cases=0
broken=0
while read -r name figures arguments; do
  case "$name" in ''|'#'*) continue ;; esac
  params="$root/tests/cases/model_$figures.params"
  log="$out/$name.log"
  vvp -n "$out/tb_logic" +params="$params" +nojitter $arguments > "$log" 2>&1
  failures=$(sed -n 's/^failures = //p' "$log")
  note=$(sed -n 's/^note = //p' "$log")
  if [ -z "$failures" ]; then
    echo "$name printed no figure:"
    tail -5 "$log"
    failures=1
    broken=1
  fi
  printf '%-24s %-4s %s\n' "$name" "$failures" "$note"
  total=$((total + failures))
  cases=$((cases + 1))
done < "$here/logic_cases.txt"

[ "$cases" -gt 0 ] || { echo "no cases run"; exit 1; }
echo "cases = $cases"
echo "failures = $total"
[ "$broken" -eq 0 ]
