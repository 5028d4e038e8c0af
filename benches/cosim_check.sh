#!/usr/bin/env bash
# Co-simulation messages in a set of loop runs, one signoff sim folder a corner
set -u
folder=$1
expected=$2
runs=("$folder"/*/spec/loop/*/)
echo "cosim_check: ${#runs[@]} runs in $folder, $expected expected"
status=0
[[ ${#runs[@]} -eq $expected && -d ${runs[0]} ]] || { echo "cosim_check: wrong number of runs"; status=1; }

# Scan each run for the co-simulation's own messages and any ngspice error
for run in "${runs[@]}"; do
  log=$run/run.log
  if [[ ! -s $log ]]; then
    echo "cosim_check: $run has no run.log"; status=1; continue
  fi
  if grep -H -i -E "behind vtime|time reversal|in the past|impossible delay|queue overflow|error|timestep too small|aborted" "$log"; then
    status=1
  fi
  grep -q "residual_mv = " "$run/post.log" 2>/dev/null || { echo "cosim_check: $run has no residual"; status=1; }
done
[[ $status -eq 0 ]] && echo "cosim_check: no co-simulation message and no error" || echo "cosim_check: FAILED"
exit $status
