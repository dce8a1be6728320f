#!/usr/bin/env bash
# ======================================================================
# run.sh : runs the project's tests and counts them
# ======================================================================
# A test is a command that exits 0 on a pass. A test named in
# tests/known_misses is still run and reported, but its failure is a
# listed miss and does not fail the run.

set -u
cd "$(dirname "$0")/.."

misses=tests/known_misses
passed=0
failed=0
listed=0
mkdir -p build/tests

index=0
for test in "$@"; do
    index=$((index + 1))
    log=build/tests/$(printf '%03d' "$index").log
    if { echo "# $test"; bash -c "$test"; } >"$log" 2>&1; then
        echo "PASS  $test"
        passed=$((passed + 1))
    elif [ -f "$misses" ] && grep -qxF "$test" "$misses"; then
        echo "MISS  $test (listed in $misses)"
        tail -n 5 "$log" | sed 's/^/      /'
        listed=$((listed + 1))
    else
        echo "FAIL  $test"
        tail -n 20 "$log" | sed 's/^/      /'
        failed=$((failed + 1))
    fi
done

if [ $# -eq 0 ]; then
    echo "no test was given" >&2
    exit 1
fi

echo "listed misses, failing but not gating: $listed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
