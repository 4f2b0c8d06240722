#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Each run starts clean, so that no report of an earlier run is read.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# finish ends with the final report and the GDS, and drc runs the kit's KLayout deck (sg13g2_minimal) on it
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 \
  finish drc
