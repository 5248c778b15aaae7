#!/usr/bin/env bash
# Redraws lane_eye_CORNER.png from a lane run: doc/plots/lane_eye.sh RUN_FOLDER CORNER LABEL FRONT_END
# The folder is that of `rxbench lane` (with rxbench.out) or of the sign-off's lane bench (with command.log),
# and FRONT_END is schematic or extracted.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)

# arguments
source "$here/lane_args.sh"
lane_plot_args lane_eye.sh "$@"

# folded eye, every row two numbers under its header
fold=$run/lane/eye_fold.txt
[ -s "$fold" ] || { echo "lane_eye.sh: no $fold" >&2; exit 1; }
awk 'NR == 1 {if ($0 != "phase_ps eye_mv") exit 1; next}
     NF != 2 || $1 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ || $2 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ {exit 1}
     END {if (NR < 2) exit 1}' "$fold" \
  || { echo "lane_eye.sh: $fold is not a 'phase_ps eye_mv' table with rows" >&2; exit 1; }

# trained threshold, printed once
log=$run/rxbench.out
[ -s "$log" ] || log=$run/command.log
[ -s "$log" ] || { echo "lane_eye.sh: no rxbench.out or command.log in $run" >&2; exit 1; }
threshold=$(awk -F' = ' '$1 == "threshold_mv" {print $2}' "$log" | sort -u)
[[ $threshold =~ ^[0-9]+(\.[0-9]+)?$ ]] \
  || { echo "lane_eye.sh: $log has no single numeric threshold_mv" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 640,420 font "sans,10"
set output "$here/lane_eye_$corner.png"
set title "Eye nodes, transistor lane at $corner with the $front_end front end\n$label, PRBS7 PAM4 with both aggressors" noenhanced
set xrange [-500:500]
set xlabel "time from the ck0 sampling edge (ps)"
set ylabel "eye-node differential (mV)"
set grid
set key off
plot "$fold" using 1:2 skip 1 with dots lc rgb "#1f4e9a", \
     $threshold with lines dt 2 lc rgb "red", 0 with lines dt 2 lc rgb "red", -$threshold with lines dt 2 lc rgb "red"
PLOT
