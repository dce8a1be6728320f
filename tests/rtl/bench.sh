#!/usr/bin/env bash
# ======================================================================
# bench.sh : one Icarus unit bench run
# ======================================================================
# Usage: bench.sh NAME [+setting=value ...] runs tests/rtl/NAME_tb.sv
# against every file in rtl/ and passes on "failures = 0" only.

set -u
cd "$(dirname "$0")/../.."

name=${1:?bench name}
shift
work=build/rtl/$name
mkdir -p "$work"

command -v iverilog >/dev/null || { echo "iverilog not found" >&2; exit 1; }

# Each run compiles its own image, so that runs can go side by side
image=$(mktemp "$work/bench.XXXXXX")
trap 'rm -f "$image"' EXIT

iverilog -g2012 -o "$image" -s "${name}_tb" "tests/rtl/${name}_tb.sv" rtl/*.sv \
    >"$image.log" 2>&1 || { cat "$image.log" >&2; rm -f "$image.log"; exit 1; }
rm -f "$image.log"

output=$(vvp -n "$image" "$@" 2>&1)
status=$?
echo "$output"
[ $status -eq 0 ] || exit 1
grep -qx 'failures = 0' <<<"$output"
