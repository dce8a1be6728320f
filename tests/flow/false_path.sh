#!/usr/bin/env bash
# ======================================================================
# false_path.sh : early check on an SDC with the 16:4 load cut
# ======================================================================

set -u
cd "$(dirname "$0")/../.."

copy=build/tests/flow_false_path
planted=tests/cases/flow/false_path_word_tx.patch

# Copy with the planted bug
rm -rf "$copy"
mkdir -p "$copy/bench"
cp -r flow rtl "$copy/"
cp bench/flow.py "$copy/bench/"
if ! patch -s -d "$copy" -p1 < "$planted"; then
    echo "false_path: $planted does not apply"
    exit 1
fi

# Early check, which must fail on the crossing
python3 "$copy/bench/flow.py" --early --work "$copy/run" --cores 1 > "$copy/check.log" 2>&1
status=$?
cat "$copy/check.log"
if [ "$status" -eq 0 ]; then
    echo "false_path: the early check passed with the 16:4 load cut"
    exit 1
fi
if ! grep -qx "error: crossing word_tx has no timed path" "$copy/check.log"; then
    echo "false_path: the early check failed, but not on the word_tx crossing"
    exit 1
fi
echo "false_path: the early check failed on the word_tx crossing, as it must"
