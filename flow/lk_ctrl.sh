#!/usr/bin/env bash
# lk_ctrl on the stock OpenROAD flow

set -euo pipefail

cd "$(dirname "$0")/.."
work=build/flow

# Take the simulated lk_ctrl from signoff, or build it when run by hand
# make ctrl runs the flow and converts its routed netlist, so the bench reads that
# run rather than placing and routing a second time.
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    netlist=$SIGNOFF_NETLIST
else
    echo "flow: building lk_ctrl"
    make --no-print-directory ctrl >&2
    netlist=build/ctrl/lk_ctrl.spice
fi

# Check that the run was made from the sources as they stand
# flow/build.sh copies every source into the work folder before it runs.
for source in rtl/lk_ctrl.sv flow/config.mk flow/lk_ctrl.sdc flow/*.tcl; do
    copy="$work/design/$(basename "$source")"
    if ! cmp -s "$source" "$copy"; then
        echo "flow: $copy is missing or differs from $source; run make ctrl" >&2
        exit 1
    fi
done
if ! cmp -s scripts/ctrl_drivers.tcl "$work/design/drivers.tcl"; then
    echo "flow: $work/design/drivers.tcl is missing or differs from scripts/ctrl_drivers.tcl; run make ctrl" >&2
    exit 1
fi
if [ -f "$work/cpu.txt" ]; then
    echo "flow: the run took user and system CPU $(tail -n 1 "$work/cpu.txt")"
fi

# Read the figures
python3 -m measure.flow "$work" "$netlist"
