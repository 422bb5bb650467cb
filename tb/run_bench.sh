#!/usr/bin/env bash
# Logic bench around the model, and the reset test: tb/run_bench.sh [PARAMS], model/tt.params by default
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
[[ -n ${SIGNOFF_DIR:-} ]] || echo "run_bench.sh: logs in $work" >&2
params=$(realpath -m "${1:-$root/model/tt.params}")
skewed=$root/tests/cases/logic_skewed.params

fail() {
  echo "run_bench.sh: $*" >&2
  exit 1
}

for file in "$params" "$skewed"; do
  [[ -f $file ]] || fail "parameter file $file is missing (make model writes model/tt.params)"
done

# build
sources=("$root/rtl/clock_cells.sv" "$root/rtl/tsense_ctrl.sv" "$root/model/tsense_model.sv")
for bench in logic_tb reset_tb; do
  iverilog -g2012 -I "$root/tb" -s "$bench" -o "$work/$bench.vvp" "${sources[@]}" "$root/tb/$bench.sv" \
    > "$work/build_$bench.log" 2>&1 || fail "building $bench failed, see $work/build_$bench.log"
done

# The skewed case file checks the decode with state widths 0.2 ns apart, whatever the fit gives.
run() {
  local log=$1
  shift
  vvp -n "$@" > "$work/$log.log" 2>&1 || fail "$log exited with status $?, see $work/$log.log"
  for figure in failures unknowns; do
    grep -qE "^$figure = [0-9]+$" "$work/$log.log" || fail "$log stopped before its summary, see $work/$log.log"
  done
  grep -E "^[a-z_]+ = [0-9]+$" "$work/$log.log" | sed "s/^/$log: /" >&2
}

run logic_tb "$work/logic_tb.vvp" +params="$params"
run logic_tb_skewed "$work/logic_tb.vvp" +params="$skewed" +steps=21
run reset_tb "$work/reset_tb.vvp" +params="$params"

# figures, summed over the runs
for figure in failures unknowns; do
  total=0
  for log in logic_tb logic_tb_skewed reset_tb; do
    value=$(sed -nE "s/^$figure = ([0-9]+)$/\1/p" "$work/$log.log")
    total=$((total + value))
  done
  echo "$figure = $total"
done
