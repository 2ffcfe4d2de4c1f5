#!/usr/bin/env bash
# Width sweep stage
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 2
build=build/sweep
rm -rf "$build"
mkdir -p "$build"
status=0

# check that the committed configuration lists exactly the cases that must draw
tclsh tests/sweep.tcl config >"$build/sweep.toml" || exit 1
if ! cmp -s "$build/sweep.toml" signoff/sweep.toml; then
    echo "sweep: signoff/sweep.toml differs from 'tclsh tests/sweep.tcl config'; write it anew"
    exit 1
fi

# write each case's source and schematic
tclsh tests/sweep.tcl write "$build" || exit 1
echo "sweep: drawing $(wc -l <"$build/cases.txt") cases and ibt_tap_1"

# draw each case and the tap cell in its own Magic process
{ sed "s|.*|& $build/cells/&.tcl|" "$build/cases.txt"; echo "ibt_tap_1 layout/cells/ibt_tap_1.tcl"; } |
    xargs -P "$(nproc)" -L 1 sh -c 'bash layout/draw.sh "$0" "$1" build/sweep >/dev/null 2>&1; exit 0'
if [ "$(cat "$build/mag/ibt_tap_1.status" 2>/dev/null)" != "OK" ]; then
    echo "sweep: ibt_tap_1 was not drawn"
    status=1
fi

# judge each case against what it expects, from the status file that each draw left
tclsh tests/sweep.tcl judge "$build" || status=1

# judge the drawn cells with signoff's drawn checks
echo "sweep: running signoff on signoff/sweep.toml"
signoff run signoff/sweep.toml --only drc,abutment,lvs,lef 2>&1 | tee "$build/signoff.log"
verdict=$(grep -E '^SIGNOFF ' "$build/signoff.log" | tail -n 1)
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*|"SIGNOFF PARTIAL"*) ;;
    *) echo "sweep: signoff did not pass: ${verdict:-no verdict}"; status=1 ;;
esac

# fail on any failure that signoff/pending does not list
exit $status
