#!/usr/bin/env bash
# Band search through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Start from an empty work area
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"
mkdir -p "$work"
cd "$work"

# Run synthesis to the final report
echo "flow: RTL to routed design in $work, log in flow.log"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Read the figures
python3 "$root/flow/figures.py" "$work"
