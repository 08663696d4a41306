#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
build=$root/build/flow

# A stale result would pass unseen, so every run starts empty.
rm -rf "$build"
mkdir -p "$build"
cp flow/config.mk flow/constraint.sdc "$build"/

start=$(date +%s)
if ! TSEN_ROOT=$root TSEN_FLOW=$build make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$build/config.mk" WORK_HOME="$build/work" > "$build/flow.log" 2>&1; then
    tail -n 30 "$build/flow.log" >&2
    echo "flow: the stock flow failed, see $build/flow.log" >&2
    exit 1
fi
echo "flow: synthesis to 6_final.gds in $(( $(date +%s) - start )) s"

results=$build/work/results/sky130hd/tsen_ctrl/base
[ -f "$results/6_final.gds" ] || { echo "flow: no 6_final.gds" >&2; exit 1; }

# timing, with the corners and Liberty files of config.mk
setting() {
    make -s -f "$build/config.mk" -f <(printf 'show:\n\t@echo $(%s)\n' "$1") show
}
logs=()
for corner in $(setting TIMING_CORNERS); do
    log=$build/timing_$corner.log
    if ! FLOW_RESULTS=$results FLOW_LIBERTY="$(setting "${corner^^}_LIB_FILES")" \
            FLOW_SDC=$build/constraint.sdc \
            openroad -no_init -exit flow/timing.tcl > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
    logs+=("$log")
done

tclsh flow/figures.tcl "$build/work/reports/sky130hd/tsen_ctrl/base/5_route_drc.rpt" \
    "$build/work/logs/sky130hd/tsen_ctrl/base/5_2_route.log" "${logs[@]}"
