#!/usr/bin/env bash
# Runs kp_logic through the stock ORFS flow on sky130hd into build/flow, then times the routed design per corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

mkdir -p "$work"
flow_make=(make -C "$FLOW_HOME" --no-print-directory
    DESIGN_CONFIG="$root/flow/config.mk" KAIPRA_ROOT="$root" WORK_HOME="$work"
    NUM_CORES="${NUM_CORES:-3}")

# A fresh run every time, so no stale stage survives a change in the RTL or constraints
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/timing_* "$work/flow_time.txt"

start=$(date +%s)
"${flow_make[@]}" finish 2>&1 | tee "$work/flow.log"
echo "flow_seconds $(( $(date +%s) - start ))" > "$work/flow_time.txt"

results=$work/results/sky130hd/kp_logic/base
for corner in slow fast; do
    CORNER_NAME=$corner RESULTS_DIR=$results REPORT_FILE="$work/timing_$corner.rpt" KAIPRA_ROOT="$root" \
        openroad -exit -no_init -threads 1 "$root/flow/corner_timing.tcl" > "$work/timing_$corner.log" 2>&1
done
