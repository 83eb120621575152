#!/bin/bash
# Largest available input, in 0.5 dB steps, at which a 2:1 VSWR load of any of
# eight phases keeps the collector peak under 3.8 V at the fast corner.
# Usage: benches/rating.sh [configuration] [lowest dBm] [highest dBm]
set -euo pipefail

config=${1:-signoff/iseran_pa.toml}
lowest=${2:-3}
highest=${3:-10}
limit=3.8
phases=0,45,90,135,180,225,270,315
jobs=${JOBS:-2}
extra=${RATING_FLAGS:-}

# One level: the worst peak over the phases, or "stopped" when any run gives no value.
worst_peak() {
    local level=$1
    local out=build/rating/fast_${level}dbm_vswr2
    signoff sim "$config" mismatch --corner fast --samples 0 $extra \
        --at pavail_dbm="$level" --at phase=$phases -j "$jobs" --out "$out" > "$out.log" 2>&1 || true
    if grep -q '^SIGNOFF ERROR' "$out.log"; then
        cat "$out.log" >&2
        exit 2
    fi
    local peaks
    peaks=$(grep -o 'vce_peak_v=[0-9.e+-]*' "$out.log" | cut -d= -f2 || true)
    if [ "$(echo "$peaks" | grep -c .)" -ne 8 ]; then
        echo stopped
        return
    fi
    echo "$peaks" | sort -g | tail -1
}

passes() {
    local peak
    peak=$(worst_peak "$1") || exit 2
    echo "rating: $1 dBm, worst peak $peak V" >&2
    [ "$peak" != stopped ] && awk -v p="$peak" -v l="$limit" 'BEGIN { exit !(p < l) }'
}

# BISECTION ON THE 0.5 DB GRID
# The lowest level is taken to pass and the highest to fail, and each is run
# only if the search ends on it. A level whose runs stop counts as failing,
# so the rating never rests on an unfinished run.
mkdir -p build/rating
low=$(awk -v x="$lowest" 'BEGIN { print int(2*x) }')
high=$(awk -v x="$highest" 'BEGIN { print int(2*x) }')
bottom=$low
top=$high
while [ $((high - low)) -gt 1 ]; do
    middle=$(((low + high) / 2))
    if passes "$(awk -v n="$middle" 'BEGIN { print n/2 }')"; then
        low=$middle
    else
        high=$middle
    fi
done
if [ "$high" -eq "$top" ] && passes "$(awk -v n="$top" 'BEGIN { print n/2 }')"; then
    echo "error: $highest dBm still passes, so the search must reach higher" >&2
    exit 1
fi
if [ "$low" -eq "$bottom" ] && ! passes "$(awk -v n="$bottom" 'BEGIN { print n/2 }')"; then
    echo "error: $lowest dBm already fails" >&2
    exit 1
fi
echo "rated_input_dbm = $(awk -v n="$low" 'BEGIN { print n/2 }')"
