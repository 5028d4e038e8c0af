#!/usr/bin/env bash
# Stock OpenROAD flow on the Celbal sequencer
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/celbal_sequencer/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
export CELBAL_ROOT=$root CELBAL_RESULTS=$results
export NUM_CORES=2 TMPDIR=/tmp

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Synthesis to routing
echo "flow: synthesis to final report, log in build/flow/flow.log"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow: failed" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Timing with the routed parasitics
echo "flow: timing at slow and fast, log in build/flow/timing.log"
sta -no_init -no_splash -exit "$root/flow/timing.tcl" > timing.log 2>&1 || {
  tail -n 30 timing.log
  echo "flow: timing failed" >&2
  exit 1
}
grep '^corner ' timing.log

# Violations left by the router
metrics=$work/logs/ihp-sg13g2/celbal_sequencer/base/5_2_route.json
violations=$(python3 - "$metrics" <<'PYTHON'
import json
import sys

with open(sys.argv[1]) as handle:
    metrics = json.load(handle)
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
print(f"flow: {drc} routing and {antenna} antenna violations", file=sys.stderr)
print(drc + antenna)
PYTHON
)

setup=$(sed -n 's/^setup_slack_ns = //p' timing.log)
hold=$(sed -n 's/^hold_slack_ns = //p' timing.log)
if [[ -z $setup || -z $hold || -z $violations ]]; then
  echo "flow: a figure is missing" >&2
  exit 1
fi
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
