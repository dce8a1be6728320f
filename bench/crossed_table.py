#!/usr/bin/env python3
# ======================================================================
# crossed_table.py : figures of the runs at the crossed corners
# ======================================================================

import argparse
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import wire_table

RUN_KEYS = ["point", "bench", "arguments", "commit", "command", "exit", "user_s", "system_s"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
REASON_LINES = 3

# Benches with no row print these figures, which the table shows in full.
FIGURES = {
    "ser4to1": ["ser_errors", "ser_bits", "ser_delay_ps", "ser_edge_ps"],
    "capture": ["capture_errors", "capture_bits", "capture_overdrive_mv", "slicer_delay_ps",
                "vos_shift_mv", "vref_min_mv", "vref_max_mv", "vref_reversals"],
}

POINTS = {
    "ss_cold":     "ss at -40 °C",
    "ff_hot_low":  "ff at 105 °C and 0.665 V",
    "ff_res_high": "ff with resistors 20% high",
    "ss_res_low":  "ss with resistors 20% low",
}

_figure = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# The run folders are written as those of make wire-loads are.
TableError = wire_table.TableError
read_lines = wire_table.read_lines
number     = wire_table.parse_number


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

def read_run_info(path):
    return wire_table.read_run_info(path, RUN_KEYS)


def read_rows(path):
    """(row text, worst, unit, status) for each row of signoff's table.md."""
    lines = [line for line in read_lines(path) if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no table")
    cells = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if cells != TABLE_HEADER:
        raise TableError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for index, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise TableError(f"{path}:{index}: {len(cells)} cells")
        about, _, worst, unit, _, _, _, status = cells
        if not status:
            raise TableError(f"{path}:{index}: row without a status")
        rows.append((about, worst, unit, status))
    return rows


def read_figures(folder, bench):
    logs = glob.glob(os.path.join(folder, "spec", bench, "*", "command.log"))
    if len(logs) != 1:
        return None
    values = {}
    for line in read_lines(logs[0]):
        match = _figure.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    names = FIGURES[bench]
    if any(name not in values for name in names):
        return None
    for name in names:
        number(values[name], f"{logs[0]} {name}")
    return [(name, values[name]) for name in names]


def reason(folder):
    lines = [line for line in read_lines(os.path.join(folder, "console.log")) if line.strip()]
    return lines[-REASON_LINES:] or ["signoff sim printed nothing"]


class Run:
    def __init__(self, runs, point, bench):
        self.folder = os.path.join(runs, f"{point}-{bench}")
        self.info = read_run_info(os.path.join(self.folder, "run.txt"))
        if self.info["point"] != point or self.info["bench"] != bench:
            raise TableError(f"{self.folder}: run.txt is of {self.info['bench']} at "
                             f"{self.info['point']}")
        self.point, self.bench = point, bench
        self.exit = int(number(self.info["exit"], self.folder))
        self.cpu_min = (number(self.info["user_s"], self.folder)
                        + number(self.info["system_s"], self.folder)) / 60
        table = os.path.join(self.folder, "spec", "table.md")
        self.rows = read_rows(table) if bench not in FIGURES else []
        self.figures = read_figures(self.folder, bench) if bench in FIGURES else None

    def failed(self):
        if self.bench in FIGURES:
            return self.exit != 0 or self.figures is None
        return self.exit != 0 or any(not status.startswith("met") for *_, status in self.rows)

    def cells(self):
        if self.bench in FIGURES:
            shown = [f"{name} {value}" for name, value in self.figures] if self.figures \
                else ["no figures"] + reason(self.folder)
        else:
            shown = [f"{about}: {' '.join(part for part in (worst, unit) if part)} ({status})"
                     if worst else f"{about}: {status}"
                     for about, worst, unit, status in self.rows] or reason(self.folder)
        return shown


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def render(runs, plan):
    loaded = [Run(runs, point, bench) for point, bench in plan]
    commits = sorted({run.info["commit"] for run in loaded})
    lines = [".. Generated by bench/crossed_table.py from the runs of make crossed-corners.",
             "",
             "Crossed corners",
             "===============",
             "",
             f"Each block's shortest bench was run once at each crossing of the specification's "
             f"ranges, on commit {', '.join(commits)} (transistors, schematic netlists). At each "
             "point signoff sim judged every row of the bench, also those that the sign-off "
             "holds at other corners only. The following table gives every run.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Point",
             "     - Bench",
             "     - Arguments",
             "     - Figures and rows",
             "     - Result",
             "     - CPU minutes"]
    for run in loaded:
        lines += [f"   * - {POINTS.get(run.point, run.point)}",
                  f"     - {run.bench}",
                  f"     - ``{run.info['arguments']}``"]
        shown = run.cells()
        lines.append(f"     - {shown[0]}")
        lines += [f"\n       {text}" for text in shown[1:]]
        lines += [f"     - {'fail' if run.failed() else 'pass'} (exit {run.exit})",
                  f"     - {run.cpu_min:.1f}"]
    failed = sum(run.failed() for run in loaded)
    lines += ["", f"{failed} of {len(loaded)} runs failed.", ""]
    return "\n".join(lines), failed


def parse_plan(text):
    plan = []
    for item in text.split():
        point, dash, bench = item.partition("-")
        if not dash or not point or not bench:
            raise TableError(f"'{item}' is not POINT-BENCH")
        plan.append((point, bench))
    if not plan:
        raise TableError("no runs in the plan")
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the runs at the crossed corners")
    parser.add_argument("--runs", required=True, help="folder holding POINT-BENCH run folders")
    parser.add_argument("--plan", required=True, help="POINT-BENCH names, separated by spaces")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    arguments = parser.parse_args(argv)
    try:
        text, failed = render(arguments.runs, parse_plan(arguments.plan))
    except TableError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 2
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"crossed_table: {failed} of the runs failed, table in {arguments.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
