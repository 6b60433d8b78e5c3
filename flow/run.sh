#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${CTRL_FLOW_WORK:-$root/build/flow}}  # the argument, else CTRL_FLOW_WORK, else build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

mkdir -p "$work"
work=$(cd "$work" && pwd)
export CTRL_ROOT=$root

orfs=(make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}")
results=$work/results/ihp-sg13g2/rintile_ctrl/base
logs=$work/logs/ihp-sg13g2/rintile_ctrl/base

# FLOW
"${orfs[@]}" clean_all >/dev/null
"${orfs[@]}" finish >"$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}
gds=$results/6_final.gds
[[ -s $gds ]] || { echo "run.sh: no routed GDS at $gds" >&2; exit 1; }

# SIGN-OFF TIMING
platform=$flow_home/platforms/ihp-sg13g2
RESULTS_DIR=$results CTRL_SDC=$root/flow/constraint.sdc \
SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"$work/timing.log" 2>&1 || {
    tail -n 30 "$work/timing.log" >&2
    echo "run.sh: final timing failed, see $work/timing.log" >&2
    exit 1
}

# FIGURES
figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\?[0-9.e+-]*\)\$/\1/p" "$work/timing.log" | tail -n 1)
    [[ -n $value ]] || { echo "run.sh: $1 missing from $work/timing.log" >&2; exit 1; }
    echo "$value"
}
setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)
derate=$(figure derate_pct)
cells=$(sed -n 's/^cells: //p' "$work/timing.log")
area=$(sed -n 's/^core area: //p' "$work/timing.log")

# The router writes its count at every iteration; the last one stands, and its report lists what is left
violations=$(sed -n 's/.*Number of violations = \([0-9]\+\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
drc_report=$work/reports/ihp-sg13g2/rintile_ctrl/base/5_route_drc.rpt
[[ -f $drc_report ]] || { echo "run.sh: no router report at $drc_report" >&2; exit 1; }
listed=$(grep -c "violation type" "$drc_report" || true)
[[ -n $violations && -n $cells && -n $area ]] || { echo "run.sh: a figure could not be read" >&2; exit 1; }
if (( listed > violations )); then violations=$listed; fi

grep -h "^corner \|^derate " "$work/timing.log"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_pct = $derate"
echo "route_violations = $violations"
echo "cells: $cells"
echo "core area: $area"
echo "routed GDS: $gds"
