#!/bin/sh
# Verilator lint with every warning, and an Icarus compile that must print nothing
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/logic"
verilator --lint-only -Wall --top-module culvo_phy "$root"/rtl/*.sv
iverilog -g2012 -Wall -o "$root/build/logic/lint.vvp" "$root"/rtl/*.sv > "$root/build/logic/lint.log" 2>&1
if [ -s "$root/build/logic/lint.log" ]; then
  cat "$root/build/logic/lint.log" >&2
  echo "lint: Icarus warned" >&2
  exit 1
fi
echo "lint: clean"
