#!/bin/sh
# usage: scripts/flow_ctrl.sh WORK
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# every run starts afresh
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/runtime"

# the final report's images need a runtime folder of their own
mkdir -m 700 "$work/runtime"
export XDG_RUNTIME_DIR="$work/runtime"

cd "$work"
exec make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$root/flow/startup_ctrl/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
