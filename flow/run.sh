#!/usr/bin/env bash
# =============================================================================
# run.sh  test logic through the OpenROAD flow
# =============================================================================
set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/virbiq_testctl/base
logs=$work/logs/ihp-sg13g2/virbiq_testctl/base

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "no OpenROAD flow at $flow_home" >&2; exit 1; }

# Routed block
rm -rf "$work"
mkdir -p "$work"
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "OpenROAD flow failed, log in $work/flow.log" >&2
    exit 1
fi

# Corners timed apart
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    RESULTS_DIR=$results CORNER_LIB=$platform/lib/sg13g2_stdcell_$corner.lib \
        TIMING_SDC=$root/flow/virbiq_testctl.sdc \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { echo "timing at $corner failed, log in $work/timing_$corner.log" >&2; exit 1; }
done

# Figures
grep -h "Design area" "$logs/6_report.log" | tail -n 1 >&2 || true
python3 -m measure.flow --route "$logs/5_2_route.log" \
    --timing "$work/timing_slow_1p08V_125C.log" "$work/timing_fast_1p32V_m40C.log"
