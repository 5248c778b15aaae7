#!/usr/bin/env bash
# Generates training_trace.png from the training_trace.txt that modelplots writes: doc/plots/training_trace.sh [RUN_FOLDER]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:-$root/build/plots/typical}
data=$run/training_trace.txt
[ -s "$data" ] || { echo "training_trace.sh: no $data; run 'make model-plots' first" >&2; exit 1; }

# corner, commit and lock from the header
corner=$(awk 'NR == 1 && /^# training trace of the model at / {print $NF}' "$data")
commit=$(sed -n '2s/^# commit //p' "$data")
lock_cycle=$(awk 'NR == 3 && $2 == "lock_cycle" {print $3}' "$data")
if [ -z "$corner" ] || [ -z "$commit" ] || [ -z "$lock_cycle" ]; then
  echo "training_trace.sh: $data has no corner, commit or lock line" >&2
  exit 1
fi
lock_us=$(awk -v c="$lock_cycle" 'BEGIN {printf "%.1f", c * 4e-3}')

gnuplot <<PLOT
set terminal pngcairo size 640,420 font "sans,8"
set output "$here/training_trace.png"
set multiplot title "Training trace of the model at $corner, commit $commit"
set lmargin 11
set rmargin 13
set xrange [0:*]
set autoscale xfixmax
set grid
set key outside right top Left reverse samplen 1.5 spacing 0.9
set arrow 1 from $lock_us, graph 0 to $lock_us, graph 1 nohead dt 2 lc rgb "gray40"
set label 1 "lock $lock_us µs" at $lock_us, graph 0.9 offset 0.5, 0

# codes
set origin 0, 0.62
set size 1, 0.33
set bmargin 0.5
set format x ""
set yrange [0:64]
set ytics 16
set ylabel "code"
plot "$data" using 1:2 with steps lw 1.2 lc rgb "#1f4e9a" title "PI, ck0", \
     "" using 1:3 with steps lw 1.2 lc rgb "#c0392b" title "DAC"

# trims
unset label 1
set origin 0, 0.33
set size 1, 0.3
set tmargin 0.5
set yrange [*:*]
set ytics autofreq
set ylabel "trim code"
names = "u0 m0 l0 u180 m180 l180 e90 e270"
plot for [n=4:11] "$data" using 1:n with steps lw 1 title word(names, n - 3)

# sequencer, cal_en and lock
set origin 0, 0
set size 1, 0.34
set bmargin 3
set format x "%g"
set xlabel "time from the release of pd (µs)"
set yrange [-0.5:9.5]
set ytics ("off" 0, "power-up" 1, "calibrate" 2, "acquire" 3, "search" 4, "track" 5, "lock window" 6, "locked" 7, "failed" 8)
set ylabel ""
plot "$data" using 1:(\$13 == 15 ? 8 : \$13) with steps lw 1.2 lc rgb "black" title "state", \
     "" using 1:(\$12 > 0.5 ? 8.6 : 1/0) with lines lw 4 lc rgb "#e67e22" title "cal\\\_en", \
     "" using 1:(\$14 > 0.5 ? 9.2 : 1/0) with lines lw 4 lc rgb "#27ae60" title "lock"
unset multiplot
PLOT
