#!/usr/bin/env bash
# Block benches at the crossed corners: benches/crossed.sh [JOBS] DECK...
# Figures go to build/crossed/CORNER/BENCH/figures.txt; a failed run is listed and makes the exit non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=2
if [[ ${1:-} =~ ^[0-9]+$ ]]; then jobs=$1; shift; fi
[ $# -gt 0 ] || { echo "usage: benches/crossed.sh [JOBS] DECK..." >&2; exit 2; }

runs=()
for corner in "$root"/benches/corners/crossed/*.spice; do
  for deck in "$@"; do
    runs+=("crossed/$(basename "$corner" .spice) $deck")
  done
done

run_one() {
  local corner=$1 deck=$2 root=$3
  local folder=$root/build/$corner/$(basename "$deck" .sp)
  rm -rf "$folder"; mkdir -p "$(dirname "$folder")"
  if "$root/benches/run.sh" "$deck" "$corner" "$folder" > "$folder.out" 2>&1; then
    grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+ *$' "$folder.out" > "$folder/figures.txt" || true
    echo "ran    $corner $deck"
  else
    echo "FAILED $corner $deck (see $folder.out)"
    return 1
  fi
}
export -f run_one
printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -I{} bash -c 'run_one $1 $2 '"'$root'" _ {}
