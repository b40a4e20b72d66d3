#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : pll_ctrl from RTL to routed layout, sky130hd
# ---------------------------------------------------------------------------
set -euo pipefail

if [ "$#" -ne 1 ]; then
    echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# absolute paths
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
mkdir -p "$1"
WORK_HOME="$(cd "$1" && pwd)"
DESIGN_CONFIG="$ROOT/flow/config.mk"

# Stale results would let make skip every step, so each run starts empty.
rm -rf "$WORK_HOME/logs" "$WORK_HOME/objects" "$WORK_HOME/reports" "$WORK_HOME/results"

# Yosys's abc hangs under a long TMPDIR, and the run folder's path is long.
export TMPDIR=/tmp

make -C "$FLOW_HOME" DESIGN_CONFIG="$DESIGN_CONFIG" WORK_HOME="$WORK_HOME" FLOW_VARIANT=base
