#!/bin/sh
# ============================================================================
# logic_reset.sh  reset test of the controller in Icarus
# ============================================================================
# Prints each unknown output seen and the figures unknown_outputs and samples.
set -eu
out="${SIGNOFF_DIR:-build/logic_reset}"
mkdir -p "$out"

iverilog -g2012 -o "$out/logic_reset.vvp" tb/logic_reset.sv rtl/csar_sar.sv \
  2> "$out/iverilog.log" || { cat "$out/iverilog.log"; echo "reset test does not compile"; exit 1; }
vvp -n "$out/logic_reset.vvp" > "$out/logic_reset.log" 2>&1 \
  || { tail -20 "$out/logic_reset.log"; echo "reset test simulation failed"; exit 1; }
python3 tools/logic_log.py --kind reset "$out/logic_reset.log"
