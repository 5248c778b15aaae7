#!/usr/bin/env bash
# Draws lane_margin_scan_CORNER.png from a lane run: doc/plots/lane_margin_scan.sh RUN_FOLDER CORNER LABEL FRONT_END
# It reads the run's lane/phase_scan.txt as write_phase_scan writes it; FRONT_END is schematic or extracted.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)

# arguments
source "$here/lane_args.sh"
lane_plot_args lane_margin_scan.sh "$@"

data=$run/lane/phase_scan.txt
[ -s "$data" ] || { echo "lane_margin_scan.sh: no $data" >&2; exit 1; }

# column of each name in the header
names="offset_ps eye_upper_mv eye_middle_mv eye_lower_mv margin_upper_above_mv margin_upper_below_mv
       margin_middle_above_mv margin_middle_below_mv margin_lower_above_mv margin_lower_below_mv"
declare -A column
for name in $names; do
  column[$name]=$(awk -v name="$name" 'NR == 1 {for (i = 1; i <= NF; ++i) if ($i == name) print i; exit}' "$data")
  [[ ${column[$name]} =~ ^[0-9]+$ ]] || { echo "lane_margin_scan.sh: $data has no single column $name" >&2; exit 1; }
done

# every row as wide as the header and all numbers
awk 'NR == 1 {width = NF; next}
     NF != width {exit 1}
     {for (i = 1; i <= NF; ++i) if ($i !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) exit 1}
     END {if (NR < 2) exit 1}' "$data" \
  || { echo "lane_margin_scan.sh: $data has no rows, a short row or a field that is not a number" >&2; exit 1; }

x=${column[offset_ps]}
gnuplot <<PLOT
set terminal pngcairo size 640,420 font "sans,8"
set output "$here/lane_margin_scan_$corner.png"
set multiplot title "Phase-margin scan of the transistor lane at $corner with the $front_end front end\n$label" noenhanced
set lmargin 9
set rmargin 20
set xrange [*:*]
set autoscale xfix
set grid
set key outside right top Left reverse samplen 2 spacing 0.9
set xzeroaxis lt 1 lc rgb "black"

# vertical eyes
set origin 0, 0.51
set size 1, 0.42
set bmargin 0.5
set format x ""
set ylabel "vertical eye (mV)"
plot "$data" using $x:${column[eye_upper_mv]} skip 1 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#1f4e9a" title "upper", \
     "" using $x:${column[eye_middle_mv]} skip 1 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#c0392b" title "middle", \
     "" using $x:${column[eye_lower_mv]} skip 1 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#27ae60" title "lower"

# threshold margins
set origin 0, 0
set size 1, 0.49
set tmargin 0.5
set bmargin 3
set format x "%g"
set xlabel "sampling offset from the data slicers' clock edges (ps)"
set ylabel "threshold margin (mV)"
plot "$data" using $x:${column[margin_upper_above_mv]} skip 1 with lines lw 1.5 lc rgb "#1f4e9a" title "upper, above", \
     "" using $x:${column[margin_upper_below_mv]} skip 1 with lines lw 1.5 dt 2 lc rgb "#1f4e9a" title "upper, below", \
     "" using $x:${column[margin_middle_above_mv]} skip 1 with lines lw 1.5 lc rgb "#c0392b" title "middle, above", \
     "" using $x:${column[margin_middle_below_mv]} skip 1 with lines lw 1.5 dt 2 lc rgb "#c0392b" title "middle, below", \
     "" using $x:${column[margin_lower_above_mv]} skip 1 with lines lw 1.5 lc rgb "#27ae60" title "lower, above", \
     "" using $x:${column[margin_lower_below_mv]} skip 1 with lines lw 1.5 dt 2 lc rgb "#27ae60" title "lower, below"
unset multiplot
PLOT
