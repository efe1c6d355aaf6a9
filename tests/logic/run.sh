#!/bin/sh
# Logic testbench: compile with Icarus, run the four case groups side by side, and print the
# bench's figures only when every group completed
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
groups=4
mkdir -p "$work" || exit 1

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/culvo_tb.vvp" -s culvo_tb "$root"/rtl/*.sv \
     "$root/tests/logic/culvo_lane_model.sv" "$root/tests/logic/culvo_tb.sv" > "$work/compile.log" 2>&1 \
   || [ -s "$work/compile.log" ]; then
  cat "$work/compile.log" >&2
  echo "logic bench: Icarus compile failed or warned" >&2
  exit 1
fi

# one vvp a group
pids=""
group=0
while [ "$group" -lt "$groups" ]; do
  vvp -n "$work/culvo_tb.vvp" +group=$group > "$work/run_$group.log" 2>&1 &
  pids="$pids $!"
  group=$((group + 1))
done

failed=0
group=0
for pid in $pids; do
  wait "$pid"
  status=$?
  log="$work/run_$group.log"
  figures=$(grep -cE '^(failures|cases) = [0-9]+$' "$log")
  if [ "$status" -ne 0 ] || ! grep -q '^testbench complete$' "$log" || [ "$figures" -ne 2 ]; then
    grep -v ' = ' "$log" >&2
    echo "logic bench: group $group did not complete (vvp status $status)" >&2
    failed=1
  fi
  group=$((group + 1))
done
[ "$failed" -eq 0 ] || exit 1

# the reset test runs in exactly one group
if [ "$(cat "$work"/run_*.log | grep -cE '^reset_unknowns = [0-9]+$')" -ne 1 ]; then
  echo "logic bench: no single group printed reset_unknowns" >&2
  exit 1
fi

cat "$work"/run_*.log | grep -v ' = '
cat "$work"/run_*.log | awk -F' = ' '
  /^failures = [0-9]+$/ { failures += $2 }
  /^cases = [0-9]+$/ { cases += $2 }
  /^listed_misses = [0-9]+$/ { misses += $2 }
  /^reset_unknowns = [0-9]+$/ { reset = $2 }
  END {
    print "failures = " failures
    print "cases = " cases
    print "listed_misses = " misses
    print "reset_unknowns = " reset
  }'

# compile and groups together, user plus system; times runs in this shell, not in a pipe
times > "$work/times.txt"
awk 'NR == 2 {
  total = 0
  for (i = 1; i <= 2; i++) {
    split($i, part, "m")
    sub(/s$/, "", part[2])
    total += part[1] * 60 + part[2]
  }
  printf "cpu_s = %.1f\n", total
}' "$work/times.txt"
