# Arguments of the lane plot scripts, sourced by lane_eye.sh and lane_margin_scan.sh:
# lane_plot_args SCRIPT RUN_FOLDER CORNER LABEL FRONT_END sets run, corner, label and front_end
lane_plot_args() {
  local script=$1
  shift
  [ $# -eq 4 ] || { echo "usage: $script RUN_FOLDER CORNER LABEL schematic|extracted" >&2; exit 1; }
  run=$1
  corner=$2
  label=$3
  front_end=$4
  [[ $corner =~ ^[a-z0-9_]+$ ]] || { echo "$script: '$corner' is not a corner name" >&2; exit 1; }
  [[ -n $label && $label != *[\"\\]* ]] \
    || { echo "$script: the run label is empty or holds a quote or backslash" >&2; exit 1; }
  [[ $front_end == schematic || $front_end == extracted ]] \
    || { echo "$script: the front end is '$front_end', not schematic or extracted" >&2; exit 1; }
}
