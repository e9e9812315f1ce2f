#!/bin/bash
# Stock OpenROAD-flow-scripts run of dootick_logic on sky130hd, up to the final report.
# Usage: flow/run.sh [work folder], default build/flow/orfs
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/orfs}")
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# two threads unless NUM_CORES says otherwise, the share of one heavy job on this machine
cores=$(nproc)
export NUM_CORES=${NUM_CORES:-$(( cores < 2 ? cores : 2 ))}

mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow's yosys reads the SystemVerilog through its built-in read_slang.
start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" DOOTICK_ROOT="$root" \
  WORK_HOME="$work" FLOW_VARIANT=base \
  finish
echo "flow_seconds = $(( $(date +%s) - start ))"
