#!/bin/sh
# Every run of the slice's amp, offset, model and lane benches must simulate the read amplifier
# from its extracted netlist. signoff's values.csv calls a value schematic whenever any cell of
# its bench is, and only the amplifier is drawn, so the run's own cells file is read instead.
set -u
runs=${1:-build/signoff/culvo/spec}
status=0
for bench in amp offset model lane; do
  found=0
  for cells in "$runs/$bench"/*/cells.spice; do
    [ -f "$cells" ] || continue
    found=1
    if ! grep -q '^\* culvo_amp, extracted by the project$' "$cells"; then
      echo "drawn_in_slice: $cells simulates the amplifier's schematic" >&2
      status=1
    fi
  done
  if [ "$found" -eq 0 ]; then
    echo "drawn_in_slice: no run of bench $bench under $runs" >&2
    status=1
  fi
done
[ "$status" -eq 0 ] && echo "drawn_in_slice: amp, offset, model and lane ran on the extracted amplifier"
exit $status
