#!/usr/bin/env bash
# ======================================================================
# test_zq_search.sh : one zq_search case against its expected result
# ======================================================================

set -u
case_name=$1
cases=tests/cases/zq
expected=$cases/$case_name.expected
search=build/bin/zq_search

[ -x "$search" ] || { echo "missing $search"; exit 1; }
[ -f "$expected" ] || { echo "missing $expected"; exit 1; }

output=$("$search" "$cases/$case_name.table" 2>&1)
status=$?
echo "$output"

if grep -q '^exit ' "$expected"; then
    want=$(sed -n 's/^exit //p' "$expected")
    [ "$status" -eq "$want" ] || { echo "exit $status, expected $want"; exit 1; }
    grep -q '^error: ' <<<"$output" || { echo "no error message"; exit 1; }
else
    [ "$status" -eq 0 ] || { echo "exit $status, expected 0"; exit 1; }
    diff <(echo "$output") "$expected" || exit 1
fi
