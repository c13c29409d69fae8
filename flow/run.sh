#!/bin/sh
# kaomul_logic through the stock ORFS flow in $FLOW_HOME, on one thread.
# Every run starts afresh in build/flow.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
exec make -C "$FLOW_HOME" -j1 \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  finish
