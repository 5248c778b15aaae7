#!/usr/bin/env bash
# Redraws channel_loss.png from the channel AC bench: doc/plots/channel_loss.sh [RUNDIR]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
rundir=${1:-$(mktemp -d)}

"$root/benches/run.sh" "$root/benches/channel_ac.sp" typical "$rundir" > /dev/null

gnuplot <<PLOT
set terminal pngcairo size 640,420 font "sans,10"
set output "$here/channel_loss.png"
set title "Bench channel, mixed-mode, 100 ohm ports with 200 fF per side"
set logscale x
set xrange [1e7:4e9]
set yrange [-80:0]
set format x "%.0s%cHz"
set xlabel "frequency"
set ylabel "dB"
set grid xtics ytics mxtics
set key bottom left
plot "$rundir/channel_ac.txt" using 1:(-\$2) skip 1 with lines lw 2 title "victim S21 (insertion loss)", \
     "" using 1:3 skip 1 with lines lw 2 title "NEXT from b", \
     "" using 1:4 skip 1 with lines lw 2 title "FEXT from a", \
     "-" using 1:2 with points pt 7 ps 1 lc rgb "black" title "targets at 1 GHz"
1e9 -10
1e9 -35
1e9 -32
e
PLOT
