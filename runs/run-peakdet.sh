#!/bin/sh
set -e
if [ $# -lt 3 ]; then
  echo "usage: $0 FOLDER DECK CORNER..." >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
here=$(cd "$1" && pwd)
deck=$2
shift 2
for file in "$here/cells.spice" "$here/$deck"; do
  [ -f "$file" ] || { echo "$file: missing" >&2; exit 1; }
done

for corner in "$@"; do
  [ -f "$here/corners/$corner.sp" ] || { echo "$here/corners/$corner.sp: missing" >&2; exit 1; }
  work=/tmp/hinge-runs/$(basename "$here")/${deck%.sp}/$corner
  mkdir -p "$work"
  cp "$here/cells.spice" "$work/cells.spice"

  # the start-up settings of signoff's runs on the corner's kit
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n' > "$work/.spiceinit"
  if grep -q ihp-sg13g2 "$here/corners/$corner.sp"; then
    for osdi in mosvar psp103 psp103_nqs r3_cmc; do
      echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$osdi.osdi" >> "$work/.spiceinit"
    done
  else
    echo 'set ngbehavior=hsa' >> "$work/.spiceinit"
  fi

  # ch, nn and the feedback side of nn as ports, for decks that force or break them
  sed 's/^\.subckt peakdet \(.*\)$/.subckt peakdet_ch \1 ch/' "$here/cells.spice" > "$work/cells_ch.spice"
  sed 's/^\.subckt peakdet \(.*\)$/.subckt peakdet_loop \1 ch nn nnf/; s/^\(XTO[NP]\) nn /\1 nnf /' \
    "$here/cells.spice" > "$work/cells_loop.spice"

  { cat "$here/corners/$corner.sp"; sed "s|\$ROOT|$root|g; s|\$WORK|$work|g" "$here/$deck"; } > "$work/run.sp"
  (cd "$work" && SPICE_USERINIT_DIR="$work" OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1) || { tail -20 "$work/run.log"; exit 1; }
  # ngspice exits 0 on an error inside the control section
  if grep -Eiq '^ *error( |:)|fatal|can.t find|cannot open|failed!' "$work/run.log"; then
    grep -Ei '^ *error( |:)|fatal|can.t find|cannot open|failed!' "$work/run.log" | head -5 >&2
    exit 1
  fi
  grep -E '^[a-z][a-z_0-9]* += ' "$work/run.log" | sed "s/^/$corner /"
done
