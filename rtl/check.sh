#!/usr/bin/env bash
# synthesis check of the control logic: fails on a latch, a failed check or any warning
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/logic
log=build/logic/synth.log

if ! yosys -q -l "$log" -s rtl/synth.ys >/dev/null; then
    echo "yosys failed, see $log" >&2
    exit 1
fi

# yosys and slang warnings; abc's own notes about its networks are not about the design
if grep -E '^Warning:|: warning:|[1-9][0-9]* warnings?$' "$log" | grep -v '^ABC:' >&2; then
    echo "synthesis warnings, see $log" >&2
    exit 1
fi

cells=$(awk '/ cells$/ {print $1; exit}' build/logic/synth_stat.txt)
echo "synth_cells = $cells"
echo "synth_latches = 0"
