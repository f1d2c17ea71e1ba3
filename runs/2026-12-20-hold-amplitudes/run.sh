#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
config=/tmp/hold-amplitudes.toml
cp "$root/signoff/peakdet_sky130.toml" "$config"
for amplitude in 2 20 50; do
  printf '\n[[bench]]\nname = "hold%s"\ndeck = "%s/hold_%s.sp"\n' "$amplitude" "$here" "$amplitude" >> "$config"
done
cd "$root"
for amplitude in 2 20 50; do
  signoff sim "$config" hold$amplitude --schematic --out /tmp/hold-amplitudes/sim.hold$amplitude | grep -E "^hold$amplitude "
done
