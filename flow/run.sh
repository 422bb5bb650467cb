#!/usr/bin/env bash
# Bench "flow": tsense_ctrl through the stock OpenROAD flow on sky130hd, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run_dir=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# The SDC times register A on a rising edge of one ring wire. An odd K_EDGE takes the
# falling edge through the inverter, which these constraints don't describe.
k_edge=$(sed -n 's/^ *parameter int K_EDGE = \(-\?[0-9]\+\).*/\1/p' rtl/tsense_ctrl.sv)
[[ $k_edge =~ ^-?[0-9]+$ ]] || fail "can't read K_EDGE from rtl/tsense_ctrl.sv"
edge=$(( (k_edge % 6 + 6) % 6 ))
[ $(( edge % 2 )) -eq 0 ] || fail "K_EDGE=$k_edge clocks register A on a falling edge; flow/constraint.sdc covers rising edges only"
export TSENSE_RING_WIRE=$(( edge % 3 ))

orfs=(make -C "$FLOW_HOME" --no-print-directory
  DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$run_dir/orfs"
  NUM_CORES=2)
export TMPDIR=/tmp

# ORFS stages, each with its own log
rm -rf "$run_dir/orfs" "$run_dir/flow.rpt"
for target in synth floorplan place cts route finish; do
  echo "flow: $target"
  if ! "${orfs[@]}" "$target" > "$run_dir/$target.log" 2>&1; then
    tail -n 30 "$run_dir/$target.log" >&2
    fail "ORFS step $target failed, see $run_dir/$target.log"
  fi
done

# post-route figures
export FLOW_REPORT="$run_dir/flow.rpt"
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_figures \
  > "$run_dir/figures.log" 2>&1; then
  tail -n 30 "$run_dir/figures.log" >&2
  fail "the post-route report failed, see $run_dir/figures.log"
fi

drc=$run_dir/orfs/reports/sky130hd/tsense_ctrl/base/5_route_drc.rpt
python3 flow/report.py "$run_dir/flow.rpt" "$drc"
