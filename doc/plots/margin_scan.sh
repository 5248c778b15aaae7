#!/usr/bin/env bash
# Generates margin_scan.png from the margin_scan.txt that modelplots writes: doc/plots/margin_scan.sh [RUN_FOLDER]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:-$root/build/plots/typical}
data=$run/margin_scan.txt
[ -s "$data" ] || { echo "margin_scan.sh: no $data; run 'make model-plots' first" >&2; exit 1; }

# corner, commit, trained codes and the stated noise from the header
corner=$(awk 'NR == 1 && /^# phase-margin scan of the model at / {print $NF}' "$data")
commit=$(sed -n '2s/^# commit //p' "$data")
read -r pi_code dac_code delay < <(awk 'NR == 3 && $2 == "trained" {sub(",", "", $4); sub(",", "", $6); print $4, $6, $10}' "$data")
read -r noise jitter sigmas < <(awk 'NR == 4 && $2 == "noise:" {print $12, $16, $20}' "$data")
if [ -z "$corner" ] || [ -z "$commit" ] || [ -z "${delay:-}" ] || [ -z "${sigmas:-}" ]; then
  echo "margin_scan.sh: $data lacks its corner, commit, codes or noise line" >&2
  exit 1
fi

gnuplot <<PLOT
set terminal pngcairo size 640,420 font "sans,8"
set output "$here/margin_scan.png"
set title "Phase-margin scan of the model at $corner, commit $commit\nPI code $pi_code and DAC code $dac_code as trained, aggressors quiet or at $delay ps,\n$sigmas σ of $noise mV rms noise and $jitter ps rms jitter taken off"
set xlabel "sampling phase from the trained code (interpolator steps of 15.6 ps)"
set ylabel "worst vertical eye (mV)"
set xrange [*:*]
set yrange [-150:175]
set xtics 4
set grid
set key below maxrows 2 samplen 2.5
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead lc rgb "black"
plot "$data" using 1:4 with lines lw 1.5 lc rgb "#1f4e9a" title "quiet, noise free", \
     "" using 1:5 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#1f4e9a" title "quiet, less noise and jitter", \
     "" using 1:8 with lines lw 1.5 lc rgb "#c0392b" title "worst delay, noise free", \
     "" using 1:9 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#c0392b" title "worst delay, less noise and jitter"
PLOT
