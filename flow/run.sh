#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design=$root/flow/ishp_ctrl
work=$root/build/flow
results=$work/results/ihp-sg13g2/ishp_ctrl/base
logs=$work/logs/ihp-sg13g2/ishp_ctrl/base
liberty=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
start=$SECONDS

# FLOW
# Every run starts clean, so no result of an earlier RTL or configuration is reused.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING AT BOTH CORNERS
mkdir -p timing
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! TIMING_LIBERTY=$lib TIMING_NETLIST=$results/6_final.v TIMING_SPEF=$results/6_final.spef \
            TIMING_SDC=$design/constraint.sdc \
            sta -no_splash -exit "$design/timing.tcl" > "timing/$corner.log" 2>&1; then
        tail -n 20 "timing/$corner.log" >&2
        echo "flow/run.sh: timing at the $corner corner failed, see $work/timing/$corner.log" >&2
        exit 1
    fi
done

# FIGURES
python3 "$root/tb/flow_report.py" "$logs/5_2_route.json" timing/slow.log timing/fast.log
echo "flow/run.sh: done in $((SECONDS - start)) s" >&2
