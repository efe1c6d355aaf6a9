#!/bin/sh
# Runs the one-pole RC deck through ngspice and the amp post program, and checks its figures.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
post="$root/build/bin/amp_post"
command -v ngspice > /dev/null || { echo "FAIL ngspice is not on the PATH"; exit 1; }
[ -x "$post" ] || { echo "FAIL $post is not built"; exit 1; }
work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT

(cd "$work" && ngspice -b "$root/tests/cases/rc_onepole.sp" > ngspice.log 2>&1) || { echo "FAIL ngspice"; exit 1; }
"$post" --ac-only "$work" > "$work/figures.txt" || { echo "FAIL amp_post"; exit 1; }

# bandwidth 1 / (2 pi 1 kohm 1 pF) within 0.5 %, unity gain, no peaking
awk '
    $1 == "gain_db" { gain = $3; seen++ }
    $1 == "bandwidth_ghz" { bandwidth = $3; seen++ }
    $1 == "peaking_db" { peaking = $3; seen++ }
    END {
        want = 1 / (2 * 3.141592653589793 * 1e3 * 1e-12) / 1e9
        if (seen != 3) { print "FAIL figures missing"; exit 1 }
        if (gain < -0.001 || gain > 0.001) { print "FAIL gain_db " gain; exit 1 }
        if (bandwidth < want * 0.995 || bandwidth > want * 1.005) { print "FAIL bandwidth_ghz " bandwidth ", want " want; exit 1 }
        if (peaking > 0.001) { print "FAIL peaking_db " peaking; exit 1 }
        print "rc_onepole passed: " bandwidth " GHz"
    }' "$work/figures.txt"
