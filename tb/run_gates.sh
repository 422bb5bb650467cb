#!/usr/bin/env bash
# Icarus self-check of the synthesised netlist, one K_EDGE: tb/run_gates.sh BUILD [plusargs]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 BUILD [plusargs]" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
build=$(cd "$1" && pwd)
shift
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
k_edge=$(sed -n 's/^read_slang .*-G K_EDGE=\(-\?[0-9]\+\) .*/\1/p' "$build/synth.ys")
wake_cycles=$(sed -n 's/^read_slang .*-G WAKE_CYCLES=\([0-9]\+\) .*/\1/p' "$build/synth.ys")
if ! [[ $k_edge =~ ^-?[0-9]+$ && $wake_cycles =~ ^[0-9]+$ ]]; then
  echo "can't read K_EDGE and WAKE_CYCLES from $build/synth.ys" >&2
  exit 1
fi

# the build leaves PRIME_FRAMES at the RTL's default
prime_frames=$(sed -n 's/^ *parameter int PRIME_FRAMES = \([0-9]\+\).*/\1/p' "$root/rtl/tsense_ctrl.sv")
if ! [[ $prime_frames =~ ^[0-9]+$ ]]; then
  echo "can't read PRIME_FRAMES from rtl/tsense_ctrl.sv" >&2
  exit 1
fi
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

# The kit models run without delays, like the RTL bench, so the sampler sees the same edges.
{
  echo '`timescale 1ns / 1ps'
  sed 's/^module tsense_ctrl(/module tsense_ctrl_gates(/' "$build/tsense_ctrl.v"
} > "$work/tsense_ctrl_gates.v"
iverilog -g2012 -I "$root/tb" -DFUNCTIONAL -DNETLIST_PRIME_FRAMES="$prime_frames" -DNETLIST_WAKE_CYCLES="$wake_cycles" \
  -s tsense_ctrl_tb -o "$work/gates_tb.vvp" \
  -P "tsense_ctrl_tb.K_LOW=$k_edge" -P "tsense_ctrl_tb.K_HIGH=$k_edge" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$work/tsense_ctrl_gates.v" \
  "$root/tb/gates_wrapper.sv" "$root/tb/tsense_ctrl_tb.sv" 2> "$work/iverilog.log" || {
  cat "$work/iverilog.log" >&2
  exit 1
}
vvp -n "$work/gates_tb.vvp" "$@" > "$work/gates_tb.log"

grep -v -e " = " -e "\$finish" "$work/gates_tb.log" | head -50 >&2 || true
echo "k_edge = $k_edge"
echo "wake_cycles = $wake_cycles"
echo "prime_frames = $prime_frames"
for figure in conversions overflows near_edges failures unknowns; do
  if ! grep -E "^$figure = [0-9]+$" "$work/gates_tb.log"; then
    echo "the bench stopped before printing $figure" >&2
    exit 1
  fi
done
