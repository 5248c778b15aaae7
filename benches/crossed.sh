#!/usr/bin/env bash
# Block benches at the crossed corners: benches/crossed.sh [JOBS] DECK...
# Decks are named from the project root. CORNERS="a b" limits the run to those crossed corners.
# Figures go to build/crossed/CORNER/BENCH/figures.txt and CPU seconds to cpu.txt beside them.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
jobs=2
if [[ ${1:-} =~ ^[0-9]+$ ]]; then jobs=$1; shift; fi
[ $# -gt 0 ] || { echo "usage: benches/crossed.sh [JOBS] DECK..." >&2; exit 2; }

# decks and corners
for deck in "$@"; do
  [ -f "$deck" ] || { echo "crossed.sh: no deck $deck under the project root" >&2; exit 2; }
  if [ "$(basename "$deck")" = demux.sp ] && [ ! -x build/bin/demuxgen ]; then
    echo "crossed.sh: benches/demux.sp needs build/bin/demuxgen (make build/bin/demuxgen)" >&2
    exit 2
  fi
done
corners=()
if [ -n "${CORNERS:-}" ]; then
  for corner in $CORNERS; do
    [ -f "benches/corners/crossed/$corner.spice" ] || { echo "crossed.sh: no crossed corner $corner" >&2; exit 2; }
    corners+=("$corner")
  done
else
  for file in benches/corners/crossed/*.spice; do
    corners+=("$(basename "$file" .spice)")
  done
fi
[ ${#corners[@]} -gt 0 ] || { echo "crossed.sh: no crossed corner files" >&2; exit 2; }

run_one() {
  local corner=$1 deck=$2
  local folder=build/crossed/$corner/$(basename "$deck" .sp)
  rm -rf "$folder" "$folder.out"
  mkdir -p "$folder"

  # the demultiplexer bench reads its stimulus from the run folder
  if [ "$(basename "$deck")" = demux.sp ] && ! build/bin/demuxgen --dir "$folder" > "$folder.out" 2>&1; then
    echo "FAILED crossed/$corner $deck: demuxgen (see $folder.out)"
    return 1
  fi

  if ! /usr/bin/time -f '%U %S' -o "$folder/time.txt" \
      benches/run.sh "$deck" "crossed/$corner" "$folder" >> "$folder.out" 2>&1; then
    echo "FAILED crossed/$corner $deck (see $folder.out)"
    return 1
  fi
  awk 'NF == 2 { printf "%.1f\n", $1 + $2 }' "$folder/time.txt" > "$folder/cpu.txt"

  # A bench that ends cleanly but prints no figure has still failed.
  if ! grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+ *$' "$folder.out" > "$folder/figures.txt"; then
    echo "FAILED crossed/$corner $deck: no figure printed (see $folder.out)"
    return 1
  fi
  echo "ran    crossed/$corner $deck ($(cat "$folder/cpu.txt") CPU-s)"
}
export -f run_one

for corner in "${corners[@]}"; do
  for deck in "$@"; do
    printf '%s\0%s\0' "$corner" "$deck"
  done
done | xargs -0 -n 2 -P "$jobs" bash -c 'run_one "$1" "$2"' _
