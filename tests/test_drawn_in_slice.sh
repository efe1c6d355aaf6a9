#!/bin/sh
# scripts/drawn_in_slice.sh on made-up run folders: extracted passes, schematic or missing fails
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0
expect() {
  if [ "$1" = "$2" ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "test_drawn_in_slice: $3" >&2; fi
}

for bench in amp offset model lane; do
  mkdir -p "$work/good/$bench/tt"
  printf '* The cells of bench %s\n* culvo_amp, extracted by the project\n* culvo_amp\n' "$bench" \
    > "$work/good/$bench/tt/cells.spice"
done
"$root/scripts/drawn_in_slice.sh" "$work/good" > /dev/null 2>&1
expect $? 0 "extracted amplifier in every bench was refused"

cp -r "$work/good" "$work/schematic"
mkdir -p "$work/schematic/lane/ss_cold"
printf '* The cells of bench lane\n* culvo_amp\n' > "$work/schematic/lane/ss_cold/cells.spice"
"$root/scripts/drawn_in_slice.sh" "$work/schematic" > /dev/null 2>&1
expect $? 1 "a lane run on the schematic passed"

cp -r "$work/good" "$work/missing"
rm -r "$work/missing/offset"
"$root/scripts/drawn_in_slice.sh" "$work/missing" > /dev/null 2>&1
expect $? 1 "a bench with no run passed"

"$root/scripts/drawn_in_slice.sh" "$work/absent" > /dev/null 2>&1
expect $? 1 "an absent run folder passed"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
