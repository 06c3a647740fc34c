#!/usr/bin/env bash
# usage: flow/run.sh [RUN_DIR], build/flow by default
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow/run.sh: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 2
fi

mkdir -p "$work"
work=$(cd "$work" && pwd)

# start from scratch, since the stock Makefile does not track config.mk
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
