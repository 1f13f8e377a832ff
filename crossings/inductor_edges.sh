#!/usr/bin/env bash
# The inductor's part class at its edges: sense and pce at the worst corner with the series
# inductor at -2 % and +2 % of its value (Q = 10 kept). Each edge runs in a copy of the project in
# build/crossings/ (the bench library's l_match scaled there); the sources are not touched.
# Usage: crossings/inductor_edges.sh [CORNER]   (default slow_cold; make crossings runs all three)
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${1:-slow_cold}
base=$(sed -n 's/^\.param l_match = \([0-9.]*\)n.*/\1/p' benches/lib/robeh_bench.spice)
[ -n "$base" ] || { echo "inductor_edges: no .param l_match in benches/lib/robeh_bench.spice"; exit 1; }
for edge in 0.98 1.02; do
  dir=build/crossings/l_${edge}_$corner
  rm -rf "$dir"; mkdir -p "$dir"
  git ls-files -z | xargs -0 -I{} cp --parents {} "$dir"/
  [ -d build/layout ] && mkdir -p "$dir/build" && cp -r build/layout "$dir/build/"
  value=$(python3 -c "print(round($base*$edge, 3))")
  sed -i "s/^\.param l_match = .*/.param l_match = ${value}n/" "$dir/benches/lib/robeh_bench.spice"
  # signoff sim exits non-zero when a row is missed; the figures are read below either way
  (cd "$dir" || exit 1
   signoff sim signoff/robeh.toml sense --corner "$corner" --at pav_dbm=-14 --at iload=1e-6 --out build/sense > sense.txt 2>&1 || true
   signoff sim signoff/robeh.toml pce --corner "$corner" --at pav_dbm=-10 --at rload=100e3 --out build/pce > pce.txt 2>&1 || true) &
done
wait
for edge in 0.98 1.02; do
  echo "== inductor x$edge at $corner"
  for b in sense pce; do
    grep -h "^$b" "build/crossings/l_${edge}_$corner/$b.txt" || echo "$b: no figure (see build/crossings/l_${edge}_$corner)"
  done
done
