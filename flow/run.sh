#!/usr/bin/env bash
# pixel_logic through the stock ORFS flow on sky130hd, run from the project root
set -euo pipefail

root=$(pwd)
config=$root/flow/config.mk
work=$root/build/flow
log=$work/flow.log
design_results=$work/results/sky130hd/pixel_logic/base
design_logs=$work/logs/sky130hd/pixel_logic/base
figures_file=$work/reports/sky130hd/pixel_logic/base/6_figures.rpt

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -f $config ]] || fail "run from the project root ($config not found)"
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the ORFS Makefile"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"

orfs() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

# fresh start, so a stale stage can't stand in for a failed one
rm -rf "$work"
mkdir -p "$work"

start=$SECONDS
if ! orfs > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  fail "the flow failed, see $log"
fi
[[ -f $design_results/6_final.odb && -f $design_results/6_final.spef ]] \
  || fail "the flow left no routed database or parasitics"

if ! FLOW_FIGURES_FILE=$figures_file orfs run RUN_SCRIPT="$root/flow/final_sta.tcl" \
    RUN_LOG_NAME_STEM=6_figures >> "$log" 2>&1; then
  tail -n 30 "$log" >&2
  fail "the final timing script failed, see $log"
fi
echo "flow: $((SECONDS - start)) s" >&2

python3 "$root/flow/flow_figures.py" "$figures_file" "$design_logs/5_2_route.json"
