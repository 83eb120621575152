#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
: "${FLOW_HOME:=/opt/orfs/flow}"
work=$root/build/flow
out=${SIGNOFF_DIR:-$work/report}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sar_cal/base

# FLOW
# Every run starts from an empty work folder, so that no stale step is reused.
rm -rf "$work"
mkdir -p "$work" "$out"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES=2 finish > "$out/flow.log" 2>&1 || {
    tail -30 "$out/flow.log" >&2
    echo "error: the flow stopped; see $out/flow.log" >&2
    exit 1
}
cp "$work/logs/ihp-sg13g2/sar_cal/base/5_2_route.log" "$out/route.log"

# TIMING
# One corner is loaded at a time. The platform has one set of extraction
# rules, so both corners read the flow's own parasitics of the routed block.
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER=$corner LIBERTY=$liberty SDC=$root/flow/sar_cal.sdc RESULTS_DIR=$results \
        openroad -no_init -no_splash -exit flow/timing.tcl > "$out/timing_$corner.log" 2>&1 || {
        tail -20 "$out/timing_$corner.log" >&2
        echo "error: timing at the $corner corner failed; see $out/timing_$corner.log" >&2
        exit 1
    }
done

python3 flow/flow_report.py "$out/timing_slow.log" "$out/timing_fast.log" "$out/route.log"
