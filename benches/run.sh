#!/usr/bin/env bash
# Run one bench deck at one corner: benches/run.sh BENCH.sp CORNER RUNDIR
set -euo pipefail
bench=$1 corner=$2 rundir=$3
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$rundir"
rundir=$(cd "$rundir" && pwd)

# models: the signoff header when signoff runs us, else our own corner file
if [ -n "${SIGNOFF_HEADER:-}" ]; then
  header=$SIGNOFF_HEADER
else
  header=$rundir/header.spice
  sed "s#\$PDK_ROOT#${PDK_ROOT:?PDK_ROOT is not set}#g" "$root/benches/corners/$corner.spice" > "$header"
  # The sign-off runs ngspice in its HSPICE-compatible mode with one thread;
  # a run outside it uses the same, so that both solve the same circuit alike.
  # Under the sign-off its own start-up file is left to stand.
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$rundir/.spiceinit"
fi

# cells: the signoff netlist, else every block under spice/
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  # signoff lists leaf cells only, so the levels above come from the tree
  cells=$rundir/cells.spice
  cat "$SIGNOFF_NETLIST" "$root/spice/afe.sp" "$root/spice/rx_top.sp" > "$cells"
else
  cells=$rundir/cells.spice
  cat "$root"/spice/*.sp > "$cells"
fi

stem=$(basename "$bench" .sp)
deck=$rundir/$stem.run.sp
log=$stem.log
{
  head -n 1 "$bench"
  echo ".include $header"
  echo ".include $cells"
  tail -n +2 "$bench" | sed "s#\$ROOT#$root#g"
} > "$deck"

cd "$rundir"
if ! ngspice -b "$stem.run.sp" > "$log" 2>&1; then
  echo "run.sh: ngspice failed on $bench at $corner, see $rundir/$log" >&2
  exit 1
fi
if grep -Eq '[Ee]rror:|[Ff]atal|could not find a valid modelname|singular matrix|[Tt]imestep too small|No such file' "$log"; then
  echo "run.sh: ngspice reported an error on $bench at $corner, see $rundir/$log" >&2
  exit 1
fi
cat "$log"
