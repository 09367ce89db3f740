#!/usr/bin/env bash
set -euo pipefail

project="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
[ $# -le 1 ] || { echo "usage: flow/run.sh [WORK]" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "missing stock flow under FLOW_HOME" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "missing sky130A under PDK_ROOT" >&2; exit 1; }

# A sign-off run gives its own folder, and a run by hand defaults to build/flow.
work="${1:-${SIGNOFF_DIR:-$project/build/flow}}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# A rerun starts from synthesis, since the stock flow does not track its
# configuration.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
rm -f "$work/flow.log" "$work"/power_*.log

# PLACE AND ROUTE
# The stock flow runs from the work folder, since some of its steps write
# into the current folder and FLOW_HOME is read-only.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$project/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    > "$work/flow.log" 2>&1 \
    || { tail -40 "$work/flow.log" >&2; echo "stock flow failed, see $work/flow.log" >&2; exit 1; }

# IDLE AND POWER-DOWN POWER
# Idle power at the typical corner. Power-down leakage at both fast corners
# that the kit's Liberty files give, -40 C and 100 C, between which the
# report interpolates 70 C.
results="$work/results/sky130hd/alc_selftest/base"
reports="$work/reports/sky130hd/alc_selftest/base"
liberties="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for run in idle:tt_025C_1v80:6_idle_power.rpt \
           down:ff_n40C_1v95:6_down_cold_power.rpt \
           down:ff_100C_1v95:6_down_hot_power.rpt; do
    IFS=: read -r state corner file <<< "$run"
    LIBERTY="$liberties/sky130_fd_sc_hd__$corner.lib" POWER_STATE=$state POWER_REPORT=$file \
    RESULTS_DIR="$results" REPORTS_DIR="$reports" \
        openroad -no_init -threads 1 -exit "$project/flow/power.tcl" \
        > "$work/power_$corner.log" 2>&1 \
        || { tail -20 "$work/power_$corner.log" >&2; echo "$state power at $corner failed, see $work/power_$corner.log" >&2; exit 1; }
done

python3 "$project/flow/report.py" "$work"
