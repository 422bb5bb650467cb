#!/usr/bin/env bash
# Build tsense_ctrl for d_cosim and as kit cells: rtl/build.sh OUTDIR [CONFIG] (K_EDGE and WAKE_CYCLES in the environment override the RTL's)
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
  echo "usage: $0 OUTDIR [CONFIG]" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# with a sign-off configuration, every cell type of the netlist must be listed in it, extracted
config=()
if [ $# -eq 2 ]; then
  [ -f "$2" ] || { echo "no sign-off configuration $2" >&2; exit 1; }
  config=(--config "$2")
fi
rtl_k_edge=$(sed -n 's/^ *parameter int K_EDGE = \(-\?[0-9]\+\).*/\1/p' "$here/tsense_ctrl.sv")
k_edge=${K_EDGE:-$rtl_k_edge}
rtl_wake_cycles=$(sed -n 's/^ *parameter int WAKE_CYCLES = \([0-9]\+\).*/\1/p' "$here/tsense_ctrl.sv")
wake_cycles=${WAKE_CYCLES:-$rtl_wake_cycles}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
sources=("$here/clock_cells.sv" "$here/tsense_ctrl.sv")

if ! [[ $k_edge =~ ^-?[0-9]$ ]] || [ "$k_edge" -lt -4 ] || [ "$k_edge" -gt 5 ]; then
  echo "K_EDGE must be an integer from -4 to 5, not $k_edge" >&2
  exit 1
fi

# ref_clk's first falling edge after aen rises comes 1.5 cycles later, so one cycle would act as two
if ! [[ $wake_cycles =~ ^[1-9][0-9]{0,3}$ ]] || [ "$wake_cycles" -lt 2 ] || [ "$wake_cycles" -gt 1023 ]; then
  echo "WAKE_CYCLES must be an integer from 2 to 1023, not '$wake_cycles'" >&2
  exit 1
fi

# the d_cosim fragment loads the A/B clock wire with the clock pins
wire=$(sed -n 's/^\.param ctrl_clock_wire=\([0-9]\).*/\1/p' "$here/cosim.inc")
if [ "$wire" != $(( (k_edge % 3 + 3) % 3 )) ]; then
  echo "rtl/cosim.inc has ctrl_clock_wire=$wire, but K_EDGE=$k_edge clocks wire $(( (k_edge % 3 + 3) % 3 ))" >&2
  exit 1
fi

for file in "$liberty" "$kit/spice/sky130_fd_sc_hd.spice"; do
  if [ ! -f "$file" ]; then
    echo "missing kit file $file" >&2
    exit 1
  fi
done

# behavioural model for d_cosim
iverilog -g2012 -s tsense_ctrl -P "tsense_ctrl.K_EDGE=$k_edge" -P "tsense_ctrl.WAKE_CYCLES=$wake_cycles" \
  -o "$out/tsense_ctrl.vvp" "${sources[@]}"

# kit cells
cat > "$out/synth.ys" <<YOSYS
read_liberty -lib $liberty
read_slang -D SYNTHESIS -G K_EDGE=$k_edge -G WAKE_CYCLES=$wake_cycles --top tsense_ctrl ${sources[*]}
hierarchy -check -top tsense_ctrl
synth -top tsense_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert -noinit
stat -liberty $liberty
write_json $out/tsense_ctrl.json
write_verilog -noattr $out/tsense_ctrl.v
YOSYS
TMPDIR=${TMPDIR:-/tmp} yosys -q -l "$out/yosys.log" "$out/synth.ys" > /dev/null

# stop on a generic gate left unmapped
if grep -q '\$_' "$out/tsense_ctrl.v"; then
  echo "unmapped cells in $out/tsense_ctrl.v" >&2
  exit 1
fi

python3 "$here/netlist2spice.py" "$out/tsense_ctrl.json" "$out/tsense_ctrl.spice" \
  --kit "$kit/spice/sky130_fd_sc_hd.spice" --wire-load "$liberty" "${config[@]}"
echo "k_edge = $k_edge"
echo "wake_cycles = $wake_cycles"
