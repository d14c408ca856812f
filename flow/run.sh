#!/usr/bin/env bash
# Stock OpenROAD flow for the control logic
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Start a whole run from an empty folder
# Make runs from the work folder, never from FLOW_HOME, so that nothing is
# written there. Given targets, it goes on from the existing results.
if [ $# -eq 0 ]; then
  rm -rf "$work"
fi
mkdir -p "$work"
cd "$work"

echo "flow: ORFS on sky130hd, results under build/flow"
start=$(date +%s)
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  "${@:-finish}" > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log"
  echo "flow: failed after $(( $(date +%s) - start )) s, see build/flow/flow.log"
  exit 1
}
echo "flow: finished in $(( $(date +%s) - start )) s"
