#!/usr/bin/env bash
# synthesis check of the control logic: fails on a latch, a failed check, any warning
# or any cell left unmapped to sky130hd
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/logic
log=build/logic/synth.log

liberty="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
if [ ! -f "$liberty" ]; then
    echo "no sky130hd Liberty at $liberty" >&2
    exit 1
fi
ln -sf "$liberty" build/logic/sky130_fd_sc_hd__tt_025C_1v80.lib
rm -f build/logic/synth_stat.txt build/logic/synth_unmapped.txt

if ! yosys -q -l "$log" -s rtl/synth.ys >/dev/null 2>&1; then
    if [ -s build/logic/synth_unmapped.txt ]; then
        echo "cells left unmapped:" >&2
        head -n 20 build/logic/synth_unmapped.txt >&2
    fi
    echo "yosys failed, see $log" >&2
    exit 1
fi

# yosys and slang warnings; abc's own notes about its networks are not about the design
if grep -E '^Warning:|: warning:|[1-9][0-9]* warnings?$' "$log" | grep -v '^ABC:' >&2; then
    echo "synthesis warnings, see $log" >&2
    exit 1
fi

cells=$(awk '$NF == "cells" {print $1; exit}' build/logic/synth_stat.txt)
if ! [[ "$cells" =~ ^[0-9]+$ ]]; then
    echo "no cell count in build/logic/synth_stat.txt" >&2
    exit 1
fi
echo "synth_cells = $cells"
echo "synth_latches = 0"
echo "synth_unmapped = 0"
