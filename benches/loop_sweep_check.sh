#!/usr/bin/env bash
# Errors and stopped runs in a set of loop runs, one signoff sim folder a corner
set -u
folder=$1
expected=$2
runs=("$folder"/*/spec/loop/*/)
echo "loop_sweep: ${#runs[@]} runs in $folder, $expected expected"
status=0
[[ ${#runs[@]} -eq $expected && -d ${runs[0]} ]] || { echo "loop_sweep: wrong number of runs"; status=1; }

# Scan each run for an ngspice error or a stop, and read its residual and clock edges
for run in "${runs[@]}"; do
  log=$run/run.log
  if [[ ! -s $log ]]; then
    echo "loop_sweep: $run has no run.log"; status=1; continue
  fi
  if grep -H -i -E "error|timestep too small|aborted|behind vtime" "$log"; then
    status=1
  fi
  residual=$(grep -h "^residual_mv = " "$run/post.log" 2>/dev/null)
  missed=$(grep -h "^clock_edges_missed = " "$run/post.log" 2>/dev/null)
  [[ -n $residual && -n $missed ]] || { echo "loop_sweep: $run has no residual or clock count"; status=1; continue; }
  # the phase timer: its largest ramp share and the highest CLK_LOST, which must stay low
  share=$(grep -h -o "^ramp_share = [^ ]*" "$log" 2>/dev/null)
  lost=$(grep -h -o "^clk_lost_v = [^ ]*" "$log" 2>/dev/null)
  [[ -n $share && -n $lost ]] || { echo "loop_sweep: $run has no ramp share or CLK_LOST"; status=1; continue; }
  echo "loop_sweep: $(basename "$run"): $residual, $missed, $share, $lost"
  [[ $missed == "clock_edges_missed = 0" ]] || status=1
  python3 -c "import sys; sys.exit(0 if float('${share#*= }') <= 0.6 and float('${lost#*= }') <= 0.1 else 1)" || status=1
done
[[ $status -eq 0 ]] && echo "loop_sweep: no error, no stop, every clock edge resolved, CLK_LOST low throughout" || echo "loop_sweep: FAILED"
exit $status
