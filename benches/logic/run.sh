#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}

iverilog -g2012 -Wall -o "$work/tb.vvp" "$root/rtl/eistor_ctrl.sv" "$root/benches/logic/tb_eistor_ctrl.sv"
iverilog -g2012 -Wall -o "$work/reset.vvp" "$root/rtl/eistor_ctrl.sv" "$root/benches/logic/tb_reset.sv"
vvp -n "$work/tb.vvp" | tee "$work/tb.log"
vvp -n "$work/reset.vvp" | tee "$work/reset.log"

# a bench that ends without its figure has failed
grep -q '^failures = ' "$work/tb.log"
grep -q '^reset_unknowns = ' "$work/reset.log"
