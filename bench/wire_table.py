# ======================================================================
# wire_table.py : figures at single and doubled wire loads
# ======================================================================

import argparse
import csv
import math
import os
import re
import sys

CORNERS = ["tt", "ss", "ff"]
LOADS = [1.5e-16, 3e-16]
REASON_LINES = 3

TRANSISTORS = "transistors"
MODEL = "model"
AGREEMENT = "model against transistors"


class TableError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
# Each figure is one signoff row. A row with a lower limit shows its
# least value, one with an upper limit its greatest, and the two-sided
# rows show their whole range over temperatures and settings.

class Figure:
    def __init__(self, label, bench, row, unit, pick, digits, kind, corners=None):
        self.label = label
        self.bench = bench
        self.row = row
        self.unit = unit
        self.pick = pick
        self.digits = digits
        self.kind = kind
        self.corners = corners or CORNERS


FIGURES = [
    Figure("Pull-up impedance (ohm)",              "driver", "zout_pullup",      "ohm",    "range",    2, TRANSISTORS),
    Figure("Pull-down impedance (ohm)",            "driver", "zout_pulldown",    "ohm",    "range",    2, TRANSISTORS),
    Figure("DC swing at the ODT (mV)",             "driver", "swing",            "mV",     "range",    1, TRANSISTORS),
    Figure("Largest de-emphasis (dB)",             "driver", "deemph_max",       "dB",     "least",    2, TRANSISTORS),
    Figure("Largest de-emphasis step (dB)",        "driver", "deemph_step",      "dB",     "greatest", 2, TRANSISTORS),
    Figure("Largest strobe delay step (ps)",       "strobe", "strobe_step",      "ps",     "greatest", 2, TRANSISTORS),
    Figure("Strobe delay range (ps)",              "strobe", "strobe_range",     "ps",     "least",    1, TRANSISTORS),
    Figure("Lane bit errors",                      "lane",   "lane_errors",      "",       "greatest", 0, TRANSISTORS),
    Figure("Eye height (mV)",                      "lane",   "eye_height",       "mV",     "least",    1, TRANSISTORS),
    Figure("Eye width (UI)",                       "lane",   "eye_width",        "UI",     "least",    3, TRANSISTORS),
    Figure("Timing margin at 1e-12 (UI)",          "model",  "margin_time",      "UI",     "least",    3, MODEL),
    Figure("Voltage margin at 1e-12 (mV)",         "model",  "margin_voltage",   "mV",     "least",    1, MODEL),
    Figure("Training (word clocks)",               "model",  "training_time",    "clocks", "greatest", 0, MODEL),
    Figure("Energy (pJ/bit)",                      "lane",   "energy",           "pJ/bit", "greatest", 3, TRANSISTORS, ["tt"]),
    Figure("Model eye height error (%)",           "lane",   "model_eye_height", "%",      "greatest", 1, AGREEMENT),
    Figure("Model eye width error (%)",            "lane",   "model_eye_width",  "%",      "greatest", 1, AGREEMENT),
    Figure("Trained instant from eye centre (UI)", "lane",   "model_phase",      "UI",     "greatest", 3, AGREEMENT),
]

BENCHES = list(dict.fromkeys(figure.bench for figure in FIGURES))


def folder_name(bench, corner, load):
    return f"{bench}_{corner}_{load:g}"


def femtofarads(load):
    return f"{load * 1e15:.2f} fF"


# ----------------------------------------------------------------------
# One run folder
# ----------------------------------------------------------------------

RUN_KEYS = ["bench", "corner", "wire_cap", "commit", "command", "exit", "user_s", "system_s"]


class Run:
    def __init__(self, folder, bench, corner, load):
        self.folder = folder
        self.bench = bench
        self.corner = corner
        self.load = load
        self.info = read_run_info(os.path.join(folder, "run.txt"))
        self.check_identity()
        self.cpu_s = float(self.info["user_s"]) + float(self.info["system_s"])
        self.console = read_lines(os.path.join(folder, "console.log"))
        self.values = None
        self.failure = None
        values_path = os.path.join(folder, "spec", "values.csv")
        if os.path.exists(values_path):
            self.values = read_values(values_path, corner, load)
        else:
            self.failure = last_lines(self.console) or ["signoff sim wrote no console output"]

    def check_identity(self):
        info = self.info
        if info["bench"] != self.bench or info["corner"] != self.corner:
            raise TableError(f"{self.folder}: run.txt is of {info['bench']} at {info['corner']}")
        if not same_load(parse_number(info["wire_cap"], self.folder), self.load):
            raise TableError(f"{self.folder}: run.txt has wire_cap {info['wire_cap']}")

    @property
    def commit(self):
        return self.info["commit"]

    def figure(self, figure):
        """(low, high) of the figure's row, or None when the row has no value."""
        if self.values is None or figure.row not in self.values:
            return None
        unit, numbers = self.values[figure.row]
        if unit != figure.unit:
            raise TableError(f"{self.folder}: row {figure.row} is in '{unit}', not '{figure.unit}'")
        return min(numbers), max(numbers)

    def reason(self, figure):
        """Last lines of why the row has no value."""
        if self.failure:
            return self.failure
        prefix = f"row {figure.row}, "
        lines = [line for line in self.console if line.startswith(prefix)]
        if not lines:
            return [f"row {figure.row} has no value and signoff sim printed no line about it"] + \
                last_lines(self.console)
        reason = [re.sub(r"^row \S+, [^:]*: ", "", lines[-1])]
        log = re.search(r"; see (\S+)$", lines[-1])
        if log and os.path.exists(log.group(1)):
            reason += last_lines(read_lines(log.group(1)))
        return reason


def read_lines(path):
    if not os.path.exists(path):
        raise TableError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        return [line.rstrip() for line in handle]


def last_lines(lines):
    return [line for line in lines if line.strip()][-REASON_LINES:]


def parse_number(text, where):
    try:
        number = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(number):
        raise TableError(f"{where}: '{text}' is not finite")
    return number


def same_load(first, second):
    return abs(first - second) <= 1e-3 * abs(second)


def read_run_info(path, keys=RUN_KEYS):
    info = {}
    for number, line in enumerate(read_lines(path), 1):
        key, equals, value = line.partition(" = ")
        if not equals or key not in keys or key in info:
            raise TableError(f"{path}:{number}: unexpected line '{line}'")
        info[key] = value.strip()
    missing = [key for key in keys if key not in info]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    for key in ("exit", "user_s", "system_s"):
        parse_number(info[key], f"{path} {key}")
    return info


# Every value must come from this run's corner and wire load, so that a
# folder copied under the wrong name cannot reach the table.
def read_values(path, corner, load):
    rows = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: not a values.csv header")
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if len(fields) != 5:
            raise TableError(f"{where}: {len(fields)} fields")
        row, point, value, unit, netlist = fields
        words = point.split()
        loads = [parse_number(word[len("wire_cap="):], where) for word in words if word.startswith("wire_cap=")]
        if not words or words[0] != corner or len(loads) != 1 or not same_load(loads[0], load):
            raise TableError(f"{where}: point '{point}' is not {corner} at wire_cap={load:g}")
        if netlist != "schematic":
            raise TableError(f"{where}: netlist '{netlist}'")
        known_unit, numbers = rows.setdefault(row, (unit, []))
        if unit != known_unit:
            raise TableError(f"{where}: row {row} changes unit")
        numbers.append(parse_number(value, where))
    return rows


# ----------------------------------------------------------------------
# All runs
# ----------------------------------------------------------------------

def load_runs(root, corners):
    runs = {}
    for bench in BENCHES:
        for corner in corners:
            for load in LOADS:
                folder = os.path.join(root, folder_name(bench, corner, load))
                if not os.path.isfile(os.path.join(folder, "run.txt")):
                    raise TableError(f"no run {folder}")
                runs[bench, corner, load] = Run(folder, bench, corner, load)
    return runs


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def number_text(value, digits):
    text = f"{value:,.{digits}f}"
    return text.lstrip("-") if float(text.replace(",", "")) == 0 else text


def change_text(change, digits):
    text = f"{change:+,.{digits}f}"
    return text[1:] if float(text.replace(",", "")) == 0 else text


def value_text(figure, span):
    low, high = span
    if figure.pick == "range":
        return f"{number_text(low, figure.digits)} to {number_text(high, figure.digits)}"
    return number_text(low if figure.pick == "least" else high, figure.digits)


# The change is taken between the rounded values, so that it matches the
# two cells beside it.
def change_of(figure, single, double):
    def change(end):
        return change_text(round(double[end], figure.digits) - round(single[end], figure.digits), figure.digits)

    if figure.pick == "range":
        return f"{change(0)} and {change(1)}"
    return change(0 if figure.pick == "least" else 1)


def build_rows(runs, corners):
    """Table rows, and the failed runs with their reasons, numbered in order of first use."""
    rows = []
    failures = {}
    for figure in FIGURES:
        for corner in figure.corners:
            if corner not in corners:
                rows.append([figure.label, corner, "not run", "not run", "", figure.bench, "", figure.kind])
                continue
            spans, cells = [], []
            for load in LOADS:
                run = runs[figure.bench, corner, load]
                span = run.figure(figure)
                spans.append(span)
                if span is None:
                    number, reason = failures.setdefault(run.folder, (len(failures) + 1, []))
                    reason += [line for line in run.reason(figure) if line not in reason]
                    cells.append(f"failed ({number})")
                else:
                    cells.append(value_text(figure, span))
            change = change_of(figure, *spans) if None not in spans else ""
            commits = list(dict.fromkeys(runs[figure.bench, corner, load].commit for load in LOADS))
            commit = commits[0] if len(commits) == 1 else \
                ", ".join(f"{runs[figure.bench, corner, load].commit} ({femtofarads(load)})" for load in LOADS)
            rows.append([figure.label, corner, *cells, change, figure.bench, commit, figure.kind])
    return rows, failures


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            mark = "   * -" if index == 0 else "     -"
            lines.append(f"{mark} {cell}" if cell else mark)
    return lines


def run_rows(runs, corners):
    rows = []
    for bench in BENCHES:
        for corner in CORNERS:
            for load in LOADS:
                if corner not in corners:
                    rows.append([bench, corner, femtofarads(load), "", "", "not run"])
                    continue
                run = runs[bench, corner, load]
                wanted = [figure for figure in FIGURES if figure.bench == bench and corner in figure.corners]
                missing = [figure for figure in wanted if run.figure(figure) is None]
                result = "every figure" if not missing else \
                    "failed" if len(missing) == len(wanted) else f"{len(missing)} of {len(wanted)} figures failed"
                rows.append([bench, corner, femtofarads(load), run.commit, f"{run.cpu_s / 60:.1f}", result])
    return rows


def render(runs, corners, root):
    rows, failures = build_rows(runs, corners)
    single, double = (femtofarads(load) for load in LOADS)
    lines = [f".. generated by make wire-loads (bench/wire_table.py) from the runs in {root}",
             "",
             "The figures at both wire loads are given in the following table.",
             ""]
    lines += list_table(["Figure", "Corner", single, double, "Change", "Bench", "Commit", "Source"], rows,
                        [26, 7, 13, 13, 13, 8, 10, 10])
    if failures:
        lines += ["", "The runs that gave no value for a figure ended with the following lines.", ""]
        for folder, (number, reason) in failures.items():
            lines += [f"({number}) ``{folder}``::", ""]
            lines += ["   " + line for line in reason]
            lines.append("")
        lines.pop()
    lines += ["", "The runs and their CPU time are given in the following table.", ""]
    lines += list_table(["Bench", "Corner", "Wire load", "Commit", "CPU (min)", "Result"], run_rows(runs, corners))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the figures at single and doubled wire loads")
    parser.add_argument("--runs", required=True, help="folder holding BENCH_CORNER_LOAD run folders")
    parser.add_argument("--corners", required=True, help="corners that were run, separated by spaces")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    args = parser.parse_args(argv)

    corners = args.corners.split()
    unknown = [corner for corner in corners if corner not in CORNERS]
    if not corners or unknown:
        print(f"error: corners must be among {', '.join(CORNERS)}", file=sys.stderr)
        return 1
    try:
        runs = load_runs(args.runs, corners)
        text = render(runs, corners, args.runs)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.out + ".part", "w") as handle:
        handle.write(text)
    os.replace(args.out + ".part", args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
