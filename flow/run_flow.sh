#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?must name the ORFS flow folder}"
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/trim_calibrator/base
logs=$work/logs/ihp-sg13g2/trim_calibrator/base
reports=$work/reports/ihp-sg13g2/trim_calibrator/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# FLOW
# Every run starts empty, so that no result of an earlier run is timed.
rm -rf "$work"
mkdir -p "$work"
(
  cd "$work"
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish
) > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "ORFS stopped, see build/flow/flow.log"; }

# ROUTING VIOLATIONS
# The detailed router's last count must agree with the markers in its final DRC report.
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[[ -s $route_log ]] || fail "no detailed routing log $route_log"
[[ -f $drc_report ]] || fail "no detailed routing DRC report $drc_report"
violations=$(sed -nE 's/.*Number of violations = ([0-9]+)\..*/\1/p' "$route_log" | tail -n 1)
[[ -n $violations ]] || fail "no violation count in $route_log"
markers=$(grep -c '^violation type' "$drc_report" || true)
[[ $markers == "$violations" ]] || fail "router log says $violations violations, its report lists $markers"

# SLACK
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "no $file in $results"
done

declare -A liberty=(
  [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
figures="route_violations = $violations"
for corner in slow fast; do
  log=$work/sta_$corner.log
  FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=${liberty[$corner]} \
    FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "timing at $corner stopped, see $log"; }
  grep -q '^\[ERROR' "$log" && fail "timing at $corner reported an error, see $log"
  unannotated=$(sed -nE 's/^unannotated_drivers = ([0-9]+)$/\1/p' "$log")
  [[ -n $unannotated ]] || fail "no annotation count in $log"
  [[ $unannotated == 0 ]] || fail "$unannotated drivers without parasitics at $corner"
  for check in setup hold; do
    line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log") \
      || fail "no $check slack at $corner in $log"
    figures+=$'\n'$line
  done
done

echo "$figures"
