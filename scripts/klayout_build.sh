#!/usr/bin/env bash
# KLayout run that must write one file
# Usage: scripts/klayout_build.sh OUTPUT KLAYOUT_ARGUMENT...

set -uo pipefail

if [ $# -lt 2 ]; then
    echo "klayout_build: usage: $0 OUTPUT KLAYOUT_ARGUMENT..." >&2
    exit 2
fi
output=$1
shift

# Start without the old output
# A run that draws nothing must not leave an earlier file behind for the next step.
rm -f "$output"
mkdir -p "$(dirname "$output")"

# Give the run a temporary folder of its own
# The kit's PCell library writes and deletes a fixed file in the temporary folder, so two
# runs that share one lose it to each other, and KLayout then draws nothing and exits 0.
scratch=$(mktemp -d "${TMPDIR:-/tmp}/klayout.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
log=$scratch/klayout.log

TMPDIR=$scratch klayout "$@" > "$log" 2>&1
status=$?
cat "$log"

# Fail on an error, a failed exit or a missing output
if [ $status -ne 0 ]; then
    echo "klayout_build: KLayout exited with $status" >&2
    exit 1
fi
if grep -q "ERROR" "$log"; then
    echo "klayout_build: KLayout reported an error" >&2
    rm -f "$output"
    exit 1
fi
if [ ! -s "$output" ]; then
    echo "klayout_build: KLayout wrote no $output" >&2
    exit 1
fi
