#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
deck=$1
shift

for corner in "$@"; do
  work=/tmp/hinge-runs/$(basename "$here")/${deck%.sp}/$corner
  mkdir -p "$work"
  cp "$here/cells.spice" "$work/cells.spice"

  # the start-up settings of signoff's sky130 runs
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$work/.spiceinit"

  # ch, nn and the feedback side of nn as ports, for decks that force or break them
  sed 's/^\.subckt peakdet \(.*\)$/.subckt peakdet_ch \1 ch/' "$here/cells.spice" > "$work/cells_ch.spice"
  sed 's/^\.subckt peakdet \(.*\)$/.subckt peakdet_loop \1 ch nn nnf/; s/^\(XTO[NP]\) nn /\1 nnf /' \
    "$here/cells.spice" > "$work/cells_loop.spice"

  { cat "$here/corners/$corner.sp"; sed "s|\$ROOT|$root|g; s|\$WORK|$work|g" "$here/$deck"; } > "$work/run.sp"
  (cd "$work" && SPICE_USERINIT_DIR="$work" OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1) || { tail -20 "$work/run.log"; exit 1; }
  grep -E '^[a-z][a-z_0-9]* += ' "$work/run.log" | sed "s/^/$corner /"
done
