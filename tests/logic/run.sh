#!/bin/sh
# Logic testbench: compile with Icarus, run, and print the bench's figures only from a complete run
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/culvo_tb.vvp" -s culvo_tb "$root"/rtl/*.sv \
     "$root/tests/logic/culvo_lane_model.sv" "$root/tests/logic/culvo_tb.sv" > "$work/compile.log" 2>&1 \
   || [ -s "$work/compile.log" ]; then
  cat "$work/compile.log" >&2
  echo "logic bench: Icarus compile failed or warned" >&2
  exit 1
fi

vvp -n "$work/culvo_tb.vvp" > "$work/run.log" 2>&1
status=$?
figures=$(grep -cE '^(failures|cases|reset_unknowns) = [0-9]+$' "$work/run.log")
if [ "$status" -ne 0 ] || ! grep -q '^testbench complete$' "$work/run.log" || [ "$figures" -ne 3 ]; then
  grep -v ' = ' "$work/run.log" >&2
  echo "logic bench: simulation did not complete (vvp status $status)" >&2
  exit 1
fi

grep -v ' = ' "$work/run.log"
grep -E '^(failures|cases|reset_unknowns) = [0-9]+$' "$work/run.log"
