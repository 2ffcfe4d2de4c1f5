#!/usr/bin/env bash
# Draw one cell in its own Magic process
set -u
cell=${1:?usage: draw.sh CELL [SOURCE [BUILD]]}
root=$(cd "$(dirname "$0")/.." && pwd)
source_file=${2:-$root/layout/cells/$cell.tcl}
build=${3:-$root/build}
log=$build/mag/$cell.log
status=$build/mag/$cell.status
mkdir -p "$build/mag"
rm -f "$status"
start=$(date +%s%N)

# magic exits 0 even when the script fails, so read the status file it leaves
IBT_CELL=$cell IBT_SOURCE=$source_file IBT_BUILD=$build magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$root/layout/drawcell.tcl" </dev/null >"$log" 2>&1
if [ ! -f "$status" ]; then
    echo "draw: $cell: Magic left no status; see $log" >&2
    exit 1
fi
if [ "$(head -c 2 "$status")" != "OK" ]; then
    echo "draw: $cell: $(cat "$status")" >&2
    exit 1
fi
route=$(grep -m 1 '^route: ' "$log" | sed 's/^route: //')
seconds=$(( ($(date +%s%N) - start) / 1000000 ))
echo "draw: $cell done in $((seconds / 1000)).$(printf '%03d' $((seconds % 1000))) s${route:+ ($route)}"
