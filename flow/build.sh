#!/usr/bin/env bash
# lk_ctrl through the stock OpenROAD flow

set -euo pipefail

cd "$(dirname "$0")/.."
work=${1:?usage: flow/build.sh WORK_FOLDER}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# Start from an empty work folder
echo "flow: preparing $work"
rm -rf "$work"
mkdir -p "$work/design"
cp rtl/lk_ctrl.sv flow/config.mk flow/lk_ctrl.sdc flow/*.tcl "$work/design/"
cp scripts/ctrl_drivers.tcl "$work/design/drivers.tcl"

# Run the flow on one thread
# Make runs inside the work folder, so that every result lands there and none in FLOW_HOME.
echo "flow: running OpenROAD-flow-scripts on lk_ctrl, log in $work/flow.log"
if ! (cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG=design/config.mk WORK_HOME=. NUM_CORES=1 finish) > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
fi

# Report the CPU time of the flow's processes
# The second line of times holds the user and system time of every finished child.
times > "$work/cpu.txt"
echo "flow: finished, user and system CPU $(tail -n 1 "$work/cpu.txt")"
