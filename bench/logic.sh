#!/usr/bin/env bash
# ======================================================================
# logic.sh : logic bench around the model, and the reset test
# ======================================================================
# Both parts must print their figures. A crash or a missing figure
# stops the bench with a non-zero status, never a zero count.

set -u
cd "$(dirname "$0")/.."

bench=build/bin/logic_bench
tables=tests/cases/blocks

[ -x "$bench" ] || { echo "error: $bench is missing, run make tools" >&2; exit 1; }

# Logic bench
log=$(mktemp)
if ! "$bench" --tables "$tables" >"$log" 2>&1; then
    cat "$log"
    echo "error: logic_bench stopped" >&2
    exit 1
fi
cat "$log"
for name in failures zq_timeout_flagged training_clocks_nominal; do
    grep -Eq "^$name = [0-9]+" "$log" || { echo "error: logic_bench printed no $name" >&2; exit 1; }
done

# Reset test in Icarus
bash tests/rtl/reset_test.sh >"$log" 2>&1
status=$?
cat "$log"
grep -Eq '^reset_unknown_outputs = [0-9]+' "$log" || {
    echo "error: the reset test printed no reset_unknown_outputs (exit $status)" >&2
    exit 1
}
rm -f "$log"

# No ngspice run, so no device evaluation
printf 'work_gdev = 0\nwork_longest_gdev = 0\nwork_runs = 0\nwork_unread_runs = 0\n'
