#!/usr/bin/env bash
# Block benches at the crossings of the ranges
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/crossings
config=crossings/celbal.toml
benches=(fullscale compliance dnl stability comparator shifter)

# Name, corner, crossing settings and label of each crossing
crossings=(
  "slow_hot_3v0|slow_cold|--at temp=70|ss, 3.0 V, 70 C"
  "fast_cold_3v6|fast_hot|--at temp=0|ff, 3.6 V, 0 C"
  "slow_cold_3v6|slow_cold|--at vdd=3.6|ss, 3.6 V, 0 C"
  "fast_hot_3v0|fast_hot|--at vdd=3.0|ff, 3.0 V, 70 C"
  "fast_hot_rc_worst|fast_hot_rc_worst||ff, 3.6 V, 70 C, R and C wcs"
  "slow_cold_rc_best|slow_cold_rc_best||ss, 3.0 V, 0 C, R and C bcs"
)

# Whole-channel runs at one crossing each: the loop where headroom is least,
# the power-up where the shifters' pull-downs are weakest against VDD
loop_run="loop|slow_cold|--at temp=70 --at excess=1 --at rs=5000|ss, 3.0 V, 70 C"
powerup_run="powerup|slow_cold|--at vdd=3.6|ss, 3.6 V, 0 C"

cd "$root"
commit=$(git rev-parse --short HEAD)
if [[ -n $(git status --porcelain --untracked-files=no) ]]; then
  commit="$commit with uncommitted changes"
fi
rm -rf "$work"
mkdir -p "$work"
manifest=$work/manifest.tsv

# Run one signoff sim and record its exit status and CPU time
run() {
  local name=$1 corner=$2 settings=$3 label=$4
  shift 4
  local out=$work/$name
  local command="signoff sim $config $* --corner $corner${settings:+ $settings} -j 1 --out build/crossings/$name"
  echo "crossings: $name ($label): $*"
  # shellcheck disable=SC2086
  /usr/bin/time -f "%U %S" -o "$work/$name.time" \
    signoff sim "$config" "$@" --corner "$corner" $settings -j 1 --out "$out" \
    > "$work/$name.log" 2>&1
  local status=$?
  local cpu
  # the time file starts with a line of its own when the command failed
  cpu=$(tail -n 1 "$work/$name.time" 2>/dev/null | awk '{printf "%.0f", $1 + $2}')
  printf '%s\t%s\t%s\t%s\t%s\t%s\n' "$name" "$label" "$*" "$command" "$status" "${cpu:-unknown}" \
    >> "$manifest.$name"
  echo "crossings: $name finished with status $status in ${cpu:-?} s of CPU"
}

split() {
  IFS='|' read -r name corner settings label <<< "$1"
}

# Two lanes, one ngspice run each: the long whole-channel runs and two
# crossings in one, the other four crossings in the other
(
  split "$loop_run"; run "$name" "$corner" "$settings" "$label" loop
  split "$powerup_run"; run "$name" "$corner" "$settings" "$label" powerup
  for entry in "${crossings[@]:4}"; do
    split "$entry"; run "$name" "$corner" "$settings" "$label" "${benches[@]}"
  done
) &
lane=$!
for entry in "${crossings[@]:0:4}"; do
  split "$entry"; run "$name" "$corner" "$settings" "$label" "${benches[@]}"
done
wait "$lane"

# Manifest in the order of the table
for entry in "${crossings[@]}" "$loop_run" "$powerup_run"; do
  split "$entry"
  cat "$manifest.$name" >> "$manifest" && rm "$manifest.$name"
done

# Table from the run folders
python3 -m celbal.crossings "$work" --commit "$commit" --output doc/crossings.rst
