#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  OpenROAD flow and sign-off figures of the dufcal logic
# ------------------------------------------------------------------------------

set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow")
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$out/orfs
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/dufcal_logic/base
logs=$work/logs/ihp-sg13g2/dufcal_logic/base

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

rm -rf "$work" "$out"/*.figures
mkdir -p "$work"
start=$SECONDS

# Run from make -j (make test), the stock flow inherited the jobserver and
# stopped at its floorplan step, so it starts with a clean make environment
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEFILES
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
    > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow stopped; see $out/flow.log"
fi
[[ -f $results/6_final.odb ]] || fail "no $results/6_final.odb"

# ------------------------------------------------------------------------------
# Timing and power
# ------------------------------------------------------------------------------

# Each corner is timed in a session of its own with only its Liberty loaded
declare -A liberty=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C
  [fast]=sg13g2_stdcell_fast_1p32V_m40C
  [typical]=sg13g2_stdcell_typ_1p20V_25C
)
for corner in slow fast typical; do
  if ! REPORT_CORNER=$corner REPORT_DIR=$out \
      REPORT_LIB=$platform/lib/${liberty[$corner]}.lib \
      REPORT_ODB=$results/6_final.odb REPORT_SDC=$flow/dufcal_logic.sdc \
      RCX_RULES=$platform/rcx_patterns.rules \
      openroad -no_init -no_splash -exit -threads 1 "$flow/report.tcl" \
      > "$out/$corner.log" 2>&1; then
    tail -n 20 "$out/$corner.log" >&2
    fail "the $corner report stopped; see $out/$corner.log"
  fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

figure() {
  local value
  value=$(sed -n "s/^$2 = \(-\?[0-9.]\+\)$/\1/p" "$out/$1.figures")
  [[ -n $value ]] || fail "no $2 in $out/$1.figures"
  echo "$value"
}

lesser() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

slow_setup=$(figure slow setup_slack_ns)
fast_setup=$(figure fast setup_slack_ns)
slow_hold=$(figure slow hold_slack_ns)
fast_hold=$(figure fast hold_slack_ns)
power=$(figure typical logic_power_uw)
setup=$(lesser "$slow_setup" "$fast_setup")
hold=$(lesser "$slow_hold" "$fast_hold")

violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"

cells=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["finish__design__instance__count__stdcell"]))
' "$logs/6_report.json") || fail "no cell count in $logs/6_report.json"

# Every figure is of the routed layout with its extracted parasitics
echo "flow: $cells cells, slack slow $slow_setup / $slow_hold ns, fast $fast_setup / $fast_hold ns, $((SECONDS - start)) s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "logic_power_uw = $power"
