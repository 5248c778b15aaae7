#!/usr/bin/env bash
# Run one bench deck at one corner: benches/run.sh BENCH.sp [CORNER RUNDIR]
set -euo pipefail
# As a sign-off command bench, the corner and folder come from the sign-off
bench=$1 corner=${2:-${SIGNOFF_CORNER:?corner not given}} rundir=${3:-${SIGNOFF_DIR:?run folder not given}}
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

# cells: the signoff netlist, else every block under spice/, with the afe's extraction if given
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  # Signoff lists leaf cells, so the levels above come from the tree, but only
  # where the netlist lacks them: a drawn afe arrives in it, and ngspice would
  # keep whichever definition came first.
  cells=$rundir/netlist.spice
  cp "$SIGNOFF_NETLIST" "$cells"
  for level in afe rx_top; do
    if ! grep -qiE "^[[:space:]]*\.subckt[[:space:]]+$level([[:space:]]|$)" "$SIGNOFF_NETLIST"; then
      cat "$root/spice/$level.sp" >> "$cells"
    fi
  done
elif [ -n "${AFE_NETLIST:-}" ]; then
  # the drawn afe's extraction in place of its five schematic files
  cells=$rundir/netlist.spice
  [ -s "$AFE_NETLIST" ] || { echo "run.sh: no extracted afe at $AFE_NETLIST" >&2; exit 1; }
  cp "$AFE_NETLIST" "$cells"
  for file in "$root"/spice/*.sp; do
    case $(basename "$file") in
      afe.sp|term.sp|vcm.sp|ctle_bias.sp|ctle.sp) ;;
      *) cat "$file" >> "$cells" ;;
    esac
  done
else
  cells=$rundir/netlist.spice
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
# ngspice keeps the first of two subcircuits of one name and only warns
if grep -Eq '[Ee]rror:|[Ff]atal|could not find a valid modelname|singular matrix|[Tt]imestep too small|No such file|redefinition of \.subckt' "$log"; then
  echo "run.sh: ngspice reported an error on $bench at $corner, see $rundir/$log" >&2
  exit 1
fi
cat "$log"
