#!/usr/bin/env bash
# rx_logic through the stock OpenROAD flow, then its sign-off figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
report=$root/build/bin/flowreport
if [ ! -x "$report" ]; then
  echo "flow: $report is missing, run make first" >&2
  exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi
flow_home=$(cd "$FLOW_HOME" && pwd)

# Output folder
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "usage: flow/run.sh OUT_DIR, or SIGNOFF_DIR set" >&2
  exit 2
fi
out=$(realpath -m "$out")
if [ "$out" = "$root" ] || [[ "$out/" == "$flow_home/"* ]]; then
  echo "flow: $out would put the flow's outputs into the tree or into FLOW_HOME" >&2
  exit 2
fi
mkdir -p "$out"

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

# Flow, from the output folder so that nothing lands in the tree
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
cd "$out"
status=0
/usr/bin/time -v -o "$out/flow_time.txt" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" NUM_CORES=2 finish > "$out/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$out/flow.log" >&2
  echo "flow: make stopped with status $status, see $out/flow.log" >&2
  exit 1
fi

awk -F': ' '/User time/ {user = $2} /System time/ {kernel = $2} /Elapsed \(wall clock\)/ {wall = $2}
  END {printf "flow: %s of wall time, %.0f CPU-seconds\n", wall, user + kernel}' "$out/flow_time.txt" >&2

"$report" "$out/reports/sky130hd/rx_logic/base" "$out/logs/sky130hd/rx_logic/base"
