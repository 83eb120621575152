#!/usr/bin/env bash
# Runs the calibration logic's testbench in Icarus from the project's root.
set -euo pipefail

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/sar_cal_tb.vvp" rtl/sar_cal.sv benches/logic/sar_cal_tb.sv
vvp -n "$work/sar_cal_tb.vvp" > "$work/sar_cal_tb.log"

# A missing figure line means the bench never reached its end.
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/sar_cal_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/sar_cal_tb.log")
if [[ -z "$failures" || -z "$unknown" ]] || grep -q "timed out" "$work/sar_cal_tb.log"; then
    echo "error: the logic bench produced no figures; see $work/sar_cal_tb.log" >&2
    exit 1
fi

grep -E '^(FAIL|UNKNOWN)' "$work/sar_cal_tb.log" | head -20 >&2 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"
