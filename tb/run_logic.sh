#!/usr/bin/env bash
# Icarus self-check of tsense_ctrl: tb/run_logic.sh [plusargs such as +seed=7 +frames=12]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

iverilog -g2012 -I "$root/tb" -s tsense_ctrl_tb -o "$work/tsense_ctrl_tb.vvp" \
  "$root/rtl/clock_cells.sv" "$root/rtl/tsense_ctrl.sv" "$root/tb/tsense_ctrl_tb.sv"
vvp -n "$work/tsense_ctrl_tb.vvp" "$@" > "$work/tsense_ctrl_tb.log"

# Detail goes to the log. The figures are echoed only if the bench reached its summary.
grep -v -e " = " -e "\$finish" "$work/tsense_ctrl_tb.log" | head -50 >&2 || true
for figure in conversions overflows near_edges failures unknowns; do
  if ! grep -E "^$figure = [0-9]+$" "$work/tsense_ctrl_tb.log"; then
    echo "the bench stopped before printing $figure" >&2
    exit 1
  fi
done
