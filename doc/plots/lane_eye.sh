#!/usr/bin/env bash
# Redraws lane_eye_CORNER.png from a lane run: doc/plots/lane_eye.sh [LANE_RUN_FOLDER [CORNER]]
# The folder is that of `rxbench lane` (with rxbench.out) or of the sign-off's lane bench (with command.log).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
corner=${2:-typical}
run=${1:-$root/build/lane/$corner}
fold=$run/lane/eye_fold.txt
[ -s "$fold" ] || { echo "lane_eye.sh: no $fold; run 'make lane' first" >&2; exit 1; }
log=$run/rxbench.out
[ -s "$log" ] || log=$run/command.log
[ -s "$log" ] || { echo "lane_eye.sh: no rxbench.out or command.log in $run" >&2; exit 1; }
threshold=$(awk -F' = ' '$1 == "threshold_mv" {print $2}' "$log")
[ -n "$threshold" ] || { echo "lane_eye.sh: no threshold_mv in $log" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 640,420 font "sans,10"
set output "$here/lane_eye_$corner.png"
set title "Eye nodes, transistor lane at $corner (schematic), PRBS7 PAM4 with both aggressors" noenhanced
set xrange [-500:500]
set xlabel "time from the ck0 sampling edge (ps)"
set ylabel "eye-node differential (mV)"
set grid
set key off
plot "$fold" using 1:2 skip 1 with dots lc rgb "#1f4e9a", \
     $threshold with lines dt 2 lc rgb "red", 0 with lines dt 2 lc rgb "red", -$threshold with lines dt 2 lc rgb "red"
PLOT
