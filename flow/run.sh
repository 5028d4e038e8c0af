#!/usr/bin/env bash
# Stock OpenROAD flow on the Celbal sequencer
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/celbal_sequencer/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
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

# Gate-level activity of the routed netlist, checked against the RTL.
# Icarus refuses OpenSTA's SDF (its conditional paths), so the gates run with
# the kit models' zero delays, and an output signature compared with the RTL's
# run catches any race that this opens between clock and data.
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
tb=$root/tb/celbal_sequencer_activity_tb.sv
echo "flow: gate-level activity runs, logs in build/flow/activity_*.log"
# Icarus declines the kit models' ifnone paths with a warning each, so the
# compile goes to a log of its own
{
  iverilog -g2012 -s celbal_sequencer_activity_tb -o activity_gates.vvp \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$results/6_final.v" "$tb" &&
    iverilog -g2012 -s celbal_sequencer_activity_tb -o activity_rtl.vvp \
      "$root/rtl/celbal_sequencer.sv" "$tb"
} > activity_build.log 2>&1 || {
  grep -v 'sorry: ifnone' activity_build.log | tail -n 30
  echo "flow: activity build failed" >&2
  exit 1
}

# Run IDLE 5 as in the loop bench and IDLE 39 for the 1 ms period
declare -A power_uw
for idle in 5 39; do
  periods=$(( idle == 5 ? 30 : 9 ))
  for view in gates rtl; do
    vvp -n "activity_$view.vvp" +idle=$idle +periods=$periods +vcd="activity_${view}_$idle.vcd" \
      > "activity_${view}_$idle.log" 2>&1 || {
      cat "activity_${view}_$idle.log"
      echo "flow: activity run of the $view failed at IDLE $idle" >&2
      exit 1
    }
    if ! grep -q '^activity_failures = 0$' "activity_${view}_$idle.log"; then
      cat "activity_${view}_$idle.log"
      echo "flow: activity run of the $view failed its checks at IDLE $idle" >&2
      exit 1
    fi
  done
  if ! diff <(grep '^activity: [0-9o]' activity_rtl_$idle.log) \
    <(grep '^activity: [0-9o]' activity_gates_$idle.log); then
    echo "flow: the routed netlist departs from the RTL at IDLE $idle" >&2
    exit 1
  fi
  grep '^activity: [0-9o]' "activity_gates_$idle.log"

  # Power with the routed parasitics at the typical corner
  CELBAL_VCD=$work/activity_gates_$idle.vcd CELBAL_POWER_JSON=$work/power_$idle.json \
    sta -no_init -no_splash -exit "$root/flow/power.tcl" > "power_$idle.log" 2>&1 || {
    tail -n 30 "power_$idle.log"
    echo "flow: power failed at IDLE $idle" >&2
    exit 1
  }
  power_uw[$idle]=$(cd "$root" && python3 -m celbal.sequencer_power "$work/power_$idle.log" \
    "$work/power_$idle.json") || exit 1
done

setup=$(sed -n 's/^setup_slack_ns = //p' timing.log)
hold=$(sed -n 's/^hold_slack_ns = //p' timing.log)
if [[ -z $setup || -z $hold || -z $violations ]]; then
  echo "flow: a figure is missing" >&2
  exit 1
fi
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"

# Sequencer power at IDLE 39 (the supply row's 1 ms period) and IDLE 5, and its VDDL current at 1.2 V
echo "sequencer_power_uw = ${power_uw[39]}"
echo "sequencer_vddl_ua = $(python3 -c "print(f'{${power_uw[39]} / 1.2:.4f}')")"
echo "sequencer_power_idle5_uw = ${power_uw[5]}"
