#!/usr/bin/env bash
# Run the ORFS flow on sar_logic

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=${FLOW_CORES:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run_flow: no ORFS Makefile under FLOW_HOME='${FLOW_HOME:-}'" >&2
  exit 1
fi

# clear the flow's own folders from an earlier run
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# run from the work folder
# The flow writes some files into its current folder, so it never runs from FLOW_HOME.
# Its own lvs target fails as installed and is not run, so the flow ends at finish.
echo "run_flow: ORFS $FLOW_HOME, work $work, $cores cores"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  finish
echo "run_flow: done"
