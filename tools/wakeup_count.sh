#!/bin/sh
# ============================================================================
# wakeup_count.sh  wake-up count on the RTL and the gate netlist
# ============================================================================
# Prints the RTL's figures as they are and the gate netlist's with the
# prefix gates_. The gate netlist is build/csar_sar.v from make logic.
set -eu
out="${SIGNOFF_DIR:-build/wakeup_count}"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
mkdir -p "$out"

# RTL
iverilog -g2012 -o "$out/rtl.vvp" tb/wakeup_count.sv rtl/csar_sar.sv
vvp -n "$out/rtl.vvp" > "$out/rtl.log"

# gate netlist; Icarus cannot time the cells' specify blocks and skips them
iverilog -g2012 -gno-specify -o "$out/gates.vvp" tb/wakeup_count.sv build/csar_sar.v \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$out/gates.iverilog.log"
vvp -n "$out/gates.vvp" > "$out/gates.log"

for run in rtl gates; do
  grep -q '^frame_length_errors = ' "$out/$run.log" || { echo "no result from the $run run"; exit 1; }
  if grep -q '^unknown outputs' "$out/$run.log"; then echo "unknown outputs in the $run run"; exit 1; fi
done
grep ' = ' "$out/rtl.log"
grep ' = ' "$out/gates.log" | sed 's/^/gates_/'
