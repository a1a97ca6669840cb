#!/usr/bin/env bash
# Times the bias bench of a sign-off run at each CI corner, one ngspice run at a time.
# usage: timing.sh FOLDER   (a copy of build/signoff/ipg/spec/bias from the run to time)
set -euo pipefail
folder=${1:?usage: timing.sh FOLDER}
export OMP_NUM_THREADS=1
total=0
printf "corner seconds stepped\n"
for corner in tt ss_cold_low ss_hot_low sf_cold_low fs_hot_low ff_hot_high ff_cold_high; do
    run="$folder/$corner"
    [ -f "$run/run.sp" ] && [ -f "$run/cells.spice" ] || { echo "timing.sh: no run.sp or cells.spice in $run" >&2; exit 1; }
    start=$EPOCHREALTIME
    (cd "$run" && ngspice -b run.sp > timing.log 2>&1) || { echo "timing.sh: ngspice failed in $run" >&2; exit 1; }
    seconds=$(awk -v a="$start" -v b="$EPOCHREALTIME" 'BEGIN { print b - a }')
    stepped=$(grep -c "Starting dynamic gmin stepping\|Starting source stepping" "$run/timing.log" || true)
    total=$(awk -v a="$total" -v b="$seconds" 'BEGIN { print a + b }')
    printf "%s %.1f %s\n" "$corner" "$seconds" "$stepped"
done
printf "total %.1f\n" "$total"
