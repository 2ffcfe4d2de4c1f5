#!/usr/bin/env bash
# Ibtrim test run: rebuild, unit suites, signoff, open items
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 2
mkdir -p build
status=0

# time one stage and remember a failure
stage() {
    local name=$1
    shift
    local start
    start=$(date +%s)
    echo "== stage $name"
    "$@"
    local code=$?
    echo "== stage $name: exit $code in $(( $(date +%s) - start )) s"
    return $code
}

# rebuild every cell from source, and run the contact and margin decks on each as it is drawn
stage drawn make drawn || status=1

# characterise the logic cells and write the Liberty files and models
stage lib make lib || status=1

# fit g and p of each logic cell's inputs to its delays against fanout
stage fit make fit || status=1

# simulate each logic cell beside its hd cell and write the datasheets
stage datasheets make datasheets || status=1

# write the ibt130 platform and place and route the trimline block on it
stage block make block || status=1

# run the unit suites and keep their closing line
stage unit bash -c 'tclsh tests/all.tcl 2>&1 | tee build/unit.log; exit ${PIPESTATUS[0]}' || status=1
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' build/unit.log | tail -n 1)
[ -n "$summary" ] || { summary="0 passed, 1 failed"; status=1; }

# draw inverters over the whole width range and judge them on their own configuration
stage sweep bash tests/sweep.sh || status=1

# run signoff whole on what was just built
stage signoff bash -c 'signoff run signoff/ibtrim.toml 2>&1 | tee build/signoff.log; exit ${PIPESTATUS[0]}' || status=1
verdict=$(grep -E '^SIGNOFF ' build/signoff.log | tail -n 1)
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff did not end in PASS or OPEN: ${verdict:-no verdict}"; status=1 ;;
esac

echo "== signoff/pending"
cat signoff/pending
echo "== signoff: ${verdict:-no verdict}"
echo "$summary"
exit $status
