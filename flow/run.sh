#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    stock ORFS flow of eistor_ctrl, timed at slow and fast
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=$PDK_ROOT/sky130A/libs.tech/openlane

# Yosys's abc can hang on a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-1}

# ----------------------------------------------------------------------------
# stock flow, from a clean folder
# ----------------------------------------------------------------------------

mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish drc > flow.log 2>&1; then
    tail -n 40 flow.log
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

export TIMING_ROOT=$root
export TIMING_RESULTS=$work/results/sky130hd/eistor_ctrl/base
export TIMING_REPORTS=$work/reports/sky130hd/eistor_ctrl/base

# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

openroad -no_init -exit "$root/flow/design_figures.tcl" > figures.log 2>&1 || { tail -n 20 figures.log; exit 1; }

# Slow timing takes the maximum RC rules, fast timing the minimum ones.
for corner in slow fast; do
    case $corner in
        slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib; rules=max ;;
        fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib; rules=min ;;
    esac
    TIMING_CORNER=$corner TIMING_LIB=$lib_dir/$lib TIMING_SPEF=$work/final_$corner.spef \
    TIMING_RCX_RULES=$rcx_dir/rules.openrcx.sky130A.$rules.calibre \
        openroad -no_init -exit "$root/flow/corner_timing.tcl" > "timing_$corner.log" 2>&1 \
        || { tail -n 20 "timing_$corner.log"; exit 1; }
done

"$root/flow/figures.sh" "$work"
