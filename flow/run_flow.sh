#!/bin/bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK="$ROOT/build/flow"

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

rm -rf "$WORK"
mkdir -p "$WORK"

# The stock flow, one thread for every tool
if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" \
        NUM_CORES=1 \
        finish > "$WORK/flow.log" 2>&1; then
    tail -n 40 "$WORK/flow.log" >&2
    echo "run_flow: the flow failed, see $WORK/flow.log" >&2
    exit 1
fi

STAGES=sky130hd/brasense_logic/base
python3 "$ROOT/flow/flow_report.py" "$WORK/reports/$STAGES" "$WORK/logs/$STAGES"
