#!/usr/bin/env bash
# ======================================================================
# false_path.sh : early check on SDCs with a crossing cut
# ======================================================================

set -u
cd "$(dirname "$0")/../.."

# ----------------------------------------------------------------------
# Early check on a copy with a planted bug
# ----------------------------------------------------------------------
# Prints the check's log to the copy and returns its exit status

check_copy() {
    local copy=$1 planted=$2

    rm -rf "$copy"
    mkdir -p "$copy/bench"
    cp -r flow rtl "$copy/"
    cp bench/flow.py "$copy/bench/"
    if ! patch -s -d "$copy" -p1 < "$planted"; then
        echo "false_path: $planted does not apply"
        return 255
    fi

    python3 "$copy/bench/flow.py" --early --work "$copy/run" --cores 1 > "$copy/check.log" 2>&1
    local status=$?
    cat "$copy/check.log"
    return $status
}

failed=0

# ----------------------------------------------------------------------
# Whole 16:4 load cut
# ----------------------------------------------------------------------

copy=build/tests/flow_false_path
check_copy "$copy" tests/cases/flow/false_path_word_tx.patch
status=$?
if [ "$status" -eq 0 ]; then
    echo "false_path: the early check passed with the 16:4 load cut"
    failed=1
elif [ "$status" -eq 255 ]; then
    failed=1
elif ! grep -qx "error: crossing word_tx has no timed path" "$copy/check.log"; then
    echo "false_path: the early check failed, but not on the word_tx crossing"
    failed=1
else
    echo "false_path: the early check failed on the word_tx crossing, as it must"
fi

# ----------------------------------------------------------------------
# Entries of DQ 0 cut
# ----------------------------------------------------------------------
# The other DQ keep the bound, so the count must be the only complaint.

copy=build/tests/flow_false_path_dq0
check_copy "$copy" tests/cases/flow/false_path_fifo_entries_dq0.patch
status=$?
complaints=$(grep "^flow-check: \|^error: " "$copy/check.log" 2>/dev/null)
if [ "$status" -eq 0 ]; then
    echo "false_path: the early check passed with the entries of DQ 0 cut"
    failed=1
elif [ "$status" -eq 255 ]; then
    failed=1
elif [ "$complaints" != "flow-check: crossing fifo_entries 112 paths, not 128" ]; then
    echo "false_path: the early check failed, but not on the fifo_entries count alone"
    failed=1
else
    echo "false_path: the early check failed on the fifo_entries count, as it must"
fi

exit $failed
