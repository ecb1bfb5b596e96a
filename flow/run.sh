#!/usr/bin/env bash
# ============================================================================
# run.sh                      controller through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "$work" ] || fail "give a run folder or set SIGNOFF_DIR"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow in $FLOW_HOME"

# abc hangs with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
run=$(mkdir -p "$work" && cd "$work" && pwd)/orfs
rm -rf "$run"
mkdir -p "$run"
cd "$run"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")

if ! "${orfs[@]}" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "the flow stopped, see $run/flow.log"
fi

if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" \
     RUN_LOG_NAME_STEM=7_derated_timing > timing.log 2>&1; then
  tail -n 30 timing.log >&2
  fail "derated timing stopped, see $run/timing.log"
fi

reports=$run/reports/sky130hd/calibration_controller/base
logs=$run/logs/sky130hd/calibration_controller/base

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
timing_report=$reports/7_derated_timing.rpt
route_log=$logs/5_2_route.log

for file in "$drc_report" "$antenna_report" "$timing_report" "$route_log"; do
  [ -f "$file" ] || fail "missing $file"
done

# The router's last report must hold as many violations as its last count.
drc=$(grep -c '^ *violation type:' "$drc_report" || true)
counted=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$counted" ] || fail "no violation count in $route_log"
[ "$drc" -eq "$counted" ] || fail "$drc_report lists $drc violations, the router counted $counted"

# The last antenna check after routing is the one that wrote the report.
antenna=$(sed -n 's/.*ANT-0001\] Found \([0-9]*\) pin violations.*/\1/p' "$route_log" | tail -n 1)
[ -n "$antenna" ] || fail "no antenna count in $route_log"
if [ "$antenna" -eq 0 ] && [ -s "$antenna_report" ]; then
  fail "$antenna_report lists violations, the check counted none"
fi

worst() {
  awk -v check="$1" '
    $1 == "slack" && $2 == check {
      if ($4 !~ /^-?[0-9]+\.[0-9]+$/) { bad = 1; exit }
      corners++
      if (corners == 1 || $4 < slack) slack = $4
    }
    END {
      if (bad || corners != 2) exit 1
      print slack
    }' "$timing_report"
}

setup=$(worst setup) || fail "no setup slack of both corners in $timing_report"
hold=$(worst hold) || fail "no hold slack of both corners in $timing_report"

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
