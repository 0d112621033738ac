#!/bin/sh
# ============================================================================
# logic_bench.sh  self-checking logic bench around the converter model
# ============================================================================
# Prints each failed check and the figures failures, checks and codes.
set -eu
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -o "$out/logic_bench.vvp" tb/logic_bench.sv model/csar_adc_model.sv \
  rtl/csar_sar.sv 2> "$out/iverilog.log" || { cat "$out/iverilog.log"; echo "logic bench does not compile"; exit 1; }
vvp -n "$out/logic_bench.vvp" > "$out/logic_bench.log" 2>&1 \
  || { tail -20 "$out/logic_bench.log"; echo "logic bench simulation failed"; exit 1; }
python3 tools/logic_log.py --kind bench "$out/logic_bench.log"
