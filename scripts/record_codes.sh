#!/bin/sh
# record_codes.sh LOG CORNER: keep the sweep's table and chosen codes in lane/codes.txt
set -eu
log=$1
corner=$2
chosen=$(grep "^$corner " "$log" | tail -n 1)
[ -n "$chosen" ] || { echo "record_codes: no codes for $corner in $log" >&2; exit 1; }
{
    echo "# Fixed lane codes, written by scripts/record_codes.sh from the output of culvo_lane --sweep"
    echo "# (make sweep-codes CORNER=$corner); do not edit."
    echo "# Read runs at every coarse tap with fine 0, swap 0, VREF 32, trims 64, slew 2. The kept tap is"
    echo "# the middle of the longest run of error-free taps, the larger margin breaking ties. Margins are"
    echo "# taken at each slicer's decision instants, worst edge, and read -500 ps where the eye is closed."
    sed -n 's/^# coarse/# sweep: coarse/p; /^[0-9]* -*[0-9]* [0-9]* /s/^/# sweep: /p' "$log"
    grep -v "^#" lane/codes.txt 2>/dev/null | grep -v "^$corner " || true
    echo "# corner vref trim strobe_trim coarse fine swap slew"
    echo "$chosen"
} > lane/codes.txt.new
mv lane/codes.txt.new lane/codes.txt
