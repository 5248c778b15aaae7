#!/usr/bin/env bash
# Redraws lane_eye_typical.png from a lane run: doc/plots/lane_eye.sh [LANE_RUN_FOLDER]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:-$root/build/lane/typical}
fold=$run/lane/eye_fold.txt
[ -s "$fold" ] || { echo "lane_eye.sh: no $fold; run 'make lane' first" >&2; exit 1; }
threshold=$(awk -F' = ' '$1 == "threshold_mv" {print $2}' "$run/rxbench.out")
[ -n "$threshold" ] || { echo "lane_eye.sh: no threshold_mv in $run/rxbench.out" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 640,420 font "sans,10"
set output "$here/lane_eye_typical.png"
set title "Eye nodes, transistor lane at typical, PRBS7 PAM4 with both aggressors"
set xrange [-500:500]
set xlabel "time from the ck0 sampling edge (ps)"
set ylabel "eye-node differential (mV)"
set grid
set key off
plot "$fold" using 1:2 skip 1 with dots lc rgb "#1f4e9a", \
     $threshold with lines dt 2 lc rgb "red", 0 with lines dt 2 lc rgb "red", -$threshold with lines dt 2 lc rgb "red"
PLOT
