#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
bench=$root/benches/logic
params=${CELL_PARAMS:-$root/model/cell_ff_hot.params}

# compile
iverilog -g2012 -Wall -o "$work/ctrl.vvp" "$root/rtl/eistor_ctrl.sv" "$bench/tb_eistor_ctrl.sv"
iverilog -g2012 -Wall -o "$work/reset.vvp" "$root/rtl/eistor_ctrl.sv" "$bench/tb_reset.sv"
iverilog -g2012 -Wall -I "$bench" -o "$work/model.vvp" "$root/rtl/eistor_ctrl.sv" "$root/model/gc_cell_model.sv" \
    "$root/model/eistor_model.sv" "$bench/tb_eistor_model.sv"

# run
test -r "$params" || { echo "no cell parameters at $params" >&2; exit 1; }
vvp -n "$work/ctrl.vvp" > "$work/ctrl.log"
vvp -n "$work/reset.vvp" > "$work/reset.log"
vvp -n "$work/model.vvp" +cell_params="$params" > "$work/model.log"

# Every bench must end with its own count, or the run has failed. The
# counts are summed here so that the figure is printed once.
total=0
for log in ctrl model; do
    grep -v '^failures = ' "$work/$log.log" || true
    count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/$log.log")
    if [ -z "$count" ]; then
        echo "bench $log ended without its failure count" >&2
        exit 1
    fi
    total=$((total + count))
done
grep -v '^reset_unknowns = ' "$work/reset.log" || true
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
if [ -z "$unknowns" ]; then
    echo "reset test ended without its count" >&2
    exit 1
fi

echo "failures = $total"
echo "reset_unknowns = $unknowns"
