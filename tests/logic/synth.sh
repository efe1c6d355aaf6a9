#!/bin/sh
# Yosys synthesis of culvo_phy through read_slang, with its generic cell count
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work="$root/build/logic"
mkdir -p "$work"
cd "$root"
yosys -q -l "$work/synth.log" -p "read_slang rtl/*.sv --top culvo_phy; synth -top culvo_phy; check -assert; tee -o $work/synth_stat.txt stat" > /dev/null
cells=$(sed -n 's/^ *\([0-9][0-9]*\) *cells$/\1/p' "$work/synth_stat.txt" | head -n 1)
if [ -z "$cells" ]; then
  echo "synth: no cell count in $work/synth_stat.txt" >&2
  exit 1
fi
echo "synth: culvo_phy $cells cells"
