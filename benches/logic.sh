#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh  Reset test in Icarus, then the self-checking bench
# ------------------------------------------------------------------------------
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic_bench}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# Icarus warns that it ignores the conditional timing paths of the cell models
iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_reset.vvp" rtl/dufcal_logic.sv benches/logic_reset.sv \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$out/iverilog.log" || { cat "$out/iverilog.log"; exit 1; }
vvp -n "$out/logic_reset.vvp"

python3 -m scripts.logic_bench
