#!/usr/bin/env bash
# ======================================================================
# synth.sh : Yosys mapping of the logic to ASAP7 cells
# ======================================================================
# Usage: synth.sh [MODULE] maps MODULE (default huadq_logic) with its
# default parameters and prints its cell count.

set -u
cd "$(dirname "$0")/../.."

top=${1:-huadq_logic}
work=build/rtl/synth
mkdir -p "$work"

fail() {
    echo "synthesis could not run: $1" >&2
    exit 1
}

command -v yosys >/dev/null || fail "yosys not found"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
nldm=$FLOW_HOME/platforms/asap7/lib/NLDM
[ -d "$nldm" ] || fail "no $nldm"

# The kit's LVT typical libraries, unpacked outside the tree
libraries=$(mktemp -d)
trap 'rm -rf "$libraries"' EXIT

options=""
for group in AO OA INVBUF SIMPLE SEQ; do
    found=$(ls "$nldm"/asap7sc7p5t_${group}_LVT_TT_nldm_*.lib* 2>/dev/null | head -n 1)
    [ -n "$found" ] || fail "no $group LVT TT library in $nldm"
    target=$libraries/$group.lib
    case "$found" in
        *.gz) gunzip -c "$found" >"$target" || fail "cannot unpack $found" ;;
        *)    cp "$found" "$target" ;;
    esac
    options="$options -liberty $target"
done

yosys -q -l "$work/$top.log" -p "
    read_slang --top $top rtl/*.sv
    synth -top $top -flatten
    dfflibmap $options
    abc $options
    opt_clean
    tee -o $work/$top.stat stat $options
" >/dev/null 2>&1 || { tail -n 20 "$work/$top.log" >&2; fail "yosys failed"; }

# Every cell must be a kit cell
if grep -qE '^\s+[0-9]+\s.*\$_' "$work/$top.stat"; then
    grep -E '\$_' "$work/$top.stat" >&2
    fail "unmapped cells left"
fi

cells=$(awk '$NF == "cells" { print $1; exit }' "$work/$top.stat")
flops=$(awk '/DFF/ { sum += $1 } END { print sum + 0 }' "$work/$top.stat")
area=$(awk -F': ' '/Chip area/ { print $2; exit }' "$work/$top.stat")
[ -n "$cells" ] || fail "no cell count in the statistics"

echo "module = $top"
echo "cells = $cells"
echo "flip_flops = $flops"
echo "area_um2 = $area"
