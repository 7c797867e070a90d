#!/bin/sh
# Every output goes under the work folder given (build/flow by default), never under $FLOW_HOME.
# The flow's make lvs fails as installed, so the run ends at finish and LVS is left out.
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# a fresh run each time, since the flow does not rerun a step when only the constraints change
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" TRIM_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log"
  exit 1
}
