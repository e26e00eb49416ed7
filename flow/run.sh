#!/bin/bash
# Stock OpenROAD flow on sevlume_cal, then its figures from the flow's reports
set -euo pipefail

root=$(pwd)
work=build/flow
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# a fresh build every run, so no report of an older run is read
rm -rf "$work"
mkdir -p "$work"
# The flow's Makefile takes no job flags from ours, which runs its own builds in parallel.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
        NUM_CORES=2 finish drc > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

python3 flow/reports.py "$work"
