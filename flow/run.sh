#!/bin/sh
# culvo_phy through the stock OpenROAD flow, then its figures from the flow's own reports
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-3}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi
if [ ! -x "$root/build/bin/flow_figures" ]; then
  echo "flow: build/bin/flow_figures is missing, run make first" >&2
  exit 1
fi
mkdir -p "$work" || exit 1

# the flow's make resumes from whatever it finds, so every run starts empty
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# synthesis to the final report
# The flow's own `make lvs` fails as installed, so the run stops at `finish` and no LVS is made.
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" CULVO_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > "$work/flow.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: make finish failed with status $status" >&2
  exit 1
fi

exec "$root/build/bin/flow_figures" "$work" culvo_phy
