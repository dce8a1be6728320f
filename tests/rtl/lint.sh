#!/usr/bin/env bash
# ======================================================================
# lint.sh : Verilator lint of the whole logic
# ======================================================================

set -eu
cd "$(dirname "$0")/../.."

command -v verilator >/dev/null || { echo "verilator not found" >&2; exit 1; }

# -Wall makes every warning fatal
verilator --lint-only -Wall --top-module huadq_logic rtl/*.sv
echo "lint_warnings = 0"
