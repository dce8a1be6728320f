#!/usr/bin/env bash
# ======================================================================
# reset_test.sh : Icarus reset test of the logic
# ======================================================================

set -u
cd "$(dirname "$0")/../.."

# Inside a sign-off run the test keeps to that run's folder, because
# make test may run the same test beside it.
work=${SIGNOFF_DIR:-build/rtl}/reset
mkdir -p "$work"

fail() {
    echo "reset test could not run: $1" >&2
    exit 1
}

command -v iverilog >/dev/null || fail "iverilog not found"
command -v vvp >/dev/null || fail "vvp not found"

iverilog -g2012 -o "$work/reset.vvp" -s reset_tb tests/rtl/reset_tb.sv rtl/*.sv \
    >"$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; fail "compile failed"; }

vvp -n "$work/reset.vvp" >"$work/run.log" 2>&1 || { cat "$work/run.log" >&2; fail "simulation failed"; }

line=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/run.log") || fail "no reset_unknown_outputs line"
echo "$line"
count=${line##*= }
[ "$count" -eq 0 ]
