#!/usr/bin/env bash
# ibis/culvo.ibs and its rebuilt copy through pyibis-ami's IBIS parser, which .ci/run installs
set -euo pipefail
cd "$(dirname "$0")/.."

python=build/venv/bin/python
if [ ! -x "$python" ]; then
    echo "test_ibis_parse: $python is missing; .ci/run installs pyibis-ami there" >&2
    exit 1
fi

passed=0
for file in ibis/culvo.ibs build/ibis/culvo.ibs; do
    "$python" tests/ibis_parse.py "$file"
    passed=$((passed + 1))
done

# a number garbled in a table must fail, or the check proves nothing
garbled=$(mktemp)
trap 'rm -f "$garbled"' EXIT
sed '0,/^-9/s/^-9\.[0-9]*e-01/-9.x00e-01/' ibis/culvo.ibs > "$garbled"
if cmp -s ibis/culvo.ibs "$garbled"; then
    echo "test_ibis_parse: could not garble a table row" >&2
    exit 1
fi
if "$python" tests/ibis_parse.py "$garbled" > /dev/null 2>&1; then
    echo "FAIL test_ibis_parse: a garbled file passed the parser" >&2
    exit 1
fi
passed=$((passed + 1))
echo "test_ibis_parse: $passed passed, 0 failed"
