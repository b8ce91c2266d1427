#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# figures.sh    flow figures gathered from one run's logs
# ----------------------------------------------------------------------------
set -euo pipefail
run=$1

names="route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
       design_area_um2 core_area_um2 die_area_um2 cell_count"

# Each figure must be printed exactly once, as a plain number.
status=0
for name in $names; do
    lines=$(cat "$run/figures.log" "$run/timing_slow.log" "$run/timing_fast.log" | grep -E "^$name = " || true)
    count=$(printf '%s' "$lines" | grep -c . || true)
    if [ "$count" -ne 1 ] || ! printf '%s\n' "$lines" | grep -qE "^$name = -?[0-9]+(\.[0-9]+)?$"; then
        echo "$name: expected one numeric line, found ${count}" >&2
        status=1
    else
        printf '%s\n' "$lines"
    fi
done
exit $status
