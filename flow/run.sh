#!/bin/sh
# ============================================================================
# run.sh  csar controller through the stock flow, with its figures
# ============================================================================
# Run from the project root as  sh flow/run.sh [WORK]. The work folders go
# under WORK, else $SIGNOFF_DIR, else build/flow, and are emptied first.
# Prints the slack at both corners and the routed block's violations as
# "name = number" lines; any step that fails stops the run with exit 1.
set -eu

work="${1:-${SIGNOFF_DIR:-build/flow}}"

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
kit="$PDK_ROOT/ihp-sg13g2"
liberty="$kit/libs.ref/sg13g2_stdcell/lib"
drc_deck="$kit/libs.tech/klayout/tech/drc/run_drc.py"
rc_rules="$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules"
python="${PYTHON_EXE:-python3}"
cores=2

# Wiring at the slow and fast corners, against the flow's nominal rules
rc_scale_slow=1.11
rc_scale_fast=0.89

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

for tool in make openroad sta klayout; do
  command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
for file in "$FLOW_HOME/Makefile" "$rc_rules" "$drc_deck" \
            "$liberty/sg13g2_stdcell_slow_1p08V_125C.lib" \
            "$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
  test -f "$file" || fail "missing file: $file"
done

# The flow places the gate netlist that the transistor benches simulate
test -f build/csar_sar.v || fail "no build/csar_sar.v: run make build/csar_sar.v"
for source in rtl/csar_sar.sv rtl/synth.tcl; do
  test build/csar_sar.v -nt "$source" || fail "build/csar_sar.v is older than $source"
done

root="$(pwd)"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/orfs" "$work/drc" "$work/timing"
mkdir -p "$work/orfs" "$work/drc" "$work/timing"

orfs="$work/orfs"
results="$orfs/results/ihp-sg13g2/csar_sar/base"
logs="$orfs/logs/ihp-sg13g2/csar_sar/base"

# ----------------------------------------------------------------------------
# Stock flow to a routed, filled block
# ----------------------------------------------------------------------------
# make runs in the work folder, so nothing lands in the kit's flow tree
(
  cd "$orfs"
  make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1
) || { tail -30 "$work/flow.log" >&2; fail "the flow stopped; see $work/flow.log"; }

for file in 6_final.odb 6_final.v 6_final.gds; do
  test -f "$results/$file" || fail "the flow left no $file"
done

# ----------------------------------------------------------------------------
# DRC of the routed GDS with the kit's deck
# ----------------------------------------------------------------------------
# Density is judged on the whole die after its fill, not on one block.
# The deck exits 1 both for violations and for a crash, hence the test of
# its log.
drc_status=0
"$python" "$drc_deck" --path="$results/6_final.gds" --topcell=csar_sar \
  --run_dir="$work/drc" --no_density --mp=1 --density_thr="$cores" \
  > "$work/drc/run.log" 2>&1 || drc_status=$?
if [ "$drc_status" -ne 0 ] && ! grep -q 'Violations were detected' "$work/drc/run.log"; then
  tail -20 "$work/drc/run.log" >&2
  fail "the DRC run stopped; see $work/drc/run.log"
fi
drc_report="$work/drc/6_final_csar_sar_full.lyrdb"

# ----------------------------------------------------------------------------
# Parasitics and timing, one corner a session
# ----------------------------------------------------------------------------
time_corner() {
  corner=$1 lib=$2 scale=$3
  EXTRACT_DB="$results/6_final.odb" EXTRACT_RULES="$rc_rules" \
  EXTRACT_SCALE="$scale" EXTRACT_SPEF="$work/timing/$corner.spef" \
    openroad -no_init -no_splash -threads 1 -exit flow/extract.tcl \
    > "$work/timing/extract_$corner.log" 2>&1 \
    || fail "extraction at $corner stopped; see $work/timing/extract_$corner.log"
  TIMING_CORNER="$corner" TIMING_LIBERTY="$liberty/$lib" \
  TIMING_NETLIST="$results/6_final.v" TIMING_SPEF="$work/timing/$corner.spef" \
  TIMING_SDC=flow/csar_sar.sdc TIMING_REPORT="$work/timing/$corner.txt" \
    sta -no_splash -exit flow/timing.tcl > "$work/timing/sta_$corner.log" 2>&1 \
    || fail "timing at $corner stopped; see $work/timing/sta_$corner.log"
}

time_corner slow sg13g2_stdcell_slow_1p08V_125C.lib "$rc_scale_slow"
time_corner fast sg13g2_stdcell_fast_1p32V_m40C.lib "$rc_scale_fast"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
python3 tools/flow_figures.py --route-log "$logs/5_2_route.log" --drc "$drc_report" \
  --timing slow="$work/timing/slow.txt" --timing fast="$work/timing/fast.txt"

# CPU time of the shell and of every step, for the bench's budget
times >&2
