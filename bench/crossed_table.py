#!/usr/bin/env python3
# ======================================================================
# crossed_table.py : figures of the runs at the crossed corners
# ======================================================================

import argparse
import glob
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import wire_table

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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
# Rows of the configuration
# ----------------------------------------------------------------------

def same(first, second):
    return abs(first - second) <= 1e-6 * max(abs(first), abs(second))


def listed(values):
    return ",".join(f"{value:g}" for value in values)


class Row:
    def __init__(self, spec, source):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{source}: a row without a name or figure")
        self.name = spec["name"]
        self.bench = spec["figure"].partition(".")[0]
        self.about = spec.get("about", self.name)
        self.corners = list(spec.get("corners", []))
        self.at = {}
        for key, values in spec.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            self.at[key] = [number(value, f"{source} row {self.name} {key}") for value in values]

    def excluded(self, setting):
        """Why the row does not hold at the run's setting, or None where it does."""
        if self.corners and setting.corner not in self.corners:
            return f"{' and '.join(self.corners)} only"
        for key, values in self.at.items():
            if key in setting.values and not any(same(setting.values[key], value) for value in values):
                return f"at {key}={listed(values)} only"
        return None


class Config:
    def __init__(self, path, root=PROJECT):
        self.root = root
        self.corners = set()
        self.benches = {}
        self.read(path, set())
        if not self.corners:
            raise TableError(f"{path}: no corners")

    # Included rows come first, as in the table of signoff sim
    def read(self, path, seen):
        path = os.path.normpath(path)
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError:
            raise TableError(f"{path} is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            self.read(os.path.join(self.root, include), seen)

        for corner in data.get("corner", []):
            if "name" not in corner:
                raise TableError(f"{path}: a corner without a name")
            self.corners.add(corner["name"])
        for spec in data.get("spec", []):
            row = Row(spec, path)
            rows = self.benches.setdefault(row.bench, {})
            if row.about in rows:
                raise TableError(f"{path}: rows {rows[row.about].name} and {row.name} have one text")
            rows[row.about] = row

    def rows(self, bench):
        return self.benches.get(bench, {})


# ----------------------------------------------------------------------
# Point of a run
# ----------------------------------------------------------------------
# A value that the run does not set is swept by signoff sim over the
# row's own list, so only the corner and the set values can exclude a row.

class Setting:
    def __init__(self, arguments, config, source):
        self.corner = None
        self.values = {}
        words = arguments.split()
        if len(words) % 2:
            raise TableError(f"{source}: arguments '{arguments}' are not pairs")
        for option, value in zip(words[::2], words[1::2]):
            if option == "--corner" and self.corner is None:
                if value not in config.corners:
                    raise TableError(f"{source}: '{value}' is not one corner of the configuration")
                self.corner = value
            elif option == "--at":
                key, equals, text = value.partition("=")
                if not equals or not key or key in self.values or "," in text:
                    raise TableError(f"{source}: '--at {value}' is not one value")
                self.values[key] = number(text, f"{source} {key}")
            else:
                raise TableError(f"{source}: '{option} {value}' in the arguments")
        if self.corner is None:
            raise TableError(f"{source}: arguments '{arguments}' name no corner")


def read_where(text, source):
    """Corner and values of a Where cell, such as 'ss temp=105.0'."""
    words = text.split()
    values = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise TableError(f"{source}: Where '{text}' is not a point")
        values[key] = number(value, source)
    return (words[0] if words else None), values


# No figure shows a doubled wire load, so a row that holds at one must
# name it in its Where, or the run is refused.
def check_where(row, where, setting, source):
    corner, values = read_where(where, f"{source} row {row.name}")
    if corner is not None and corner != setting.corner:
        raise TableError(f"{source}: row {row.name} was judged at {corner}, not {setting.corner}")
    for key, value in values.items():
        if key in setting.values and not same(value, setting.values[key]):
            raise TableError(f"{source}: row {row.name} was judged at {key}={value:g}, "
                             f"not {setting.values[key]:g}")
        if key in row.at and not any(same(value, held) for held in row.at[key]):
            raise TableError(f"{source}: row {row.name} holds at {key}={listed(row.at[key])}, "
                             f"not at {key}={value:g}")
    if "wire_cap" in row.at and "wire_cap" not in values:
        raise TableError(f"{source}: row {row.name} holds at wire_cap={listed(row.at['wire_cap'])}, "
                         f"and its Where '{where}' names no wire_cap")


def split_rows(table, rows, setting, source):
    """Rows that hold at the setting, and (row, reason) of those that do not."""
    shown, excluded, seen = [], [], set()
    for about, worst, unit, where, status in table:
        row = rows.get(about)
        if row is None:
            raise TableError(f"{source}: '{about}' is no row of the bench")
        if about in seen:
            raise TableError(f"{source}: row {row.name} twice")
        seen.add(about)
        reason = row.excluded(setting)
        if reason:
            excluded.append((row, reason))
            continue
        if worst:
            check_where(row, where, setting, source)
        shown.append((about, worst, unit, status))
    missing = [row.name for about, row in rows.items() if about not in seen]
    if missing:
        raise TableError(f"{source}: no row {', '.join(missing)}")
    return shown, excluded


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

def read_run_info(path):
    return wire_table.read_run_info(path, RUN_KEYS)


def read_rows(path):
    """(row text, worst, unit, where, status) for each row of signoff's table.md."""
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
        about, _, worst, unit, where, _, _, status = cells
        if not status:
            raise TableError(f"{path}:{index}: row without a status")
        rows.append((about, worst, unit, where, status))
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
    def __init__(self, runs, point, bench, config):
        self.folder = os.path.join(runs, f"{point}-{bench}")
        self.info = read_run_info(os.path.join(self.folder, "run.txt"))
        self.setting = Setting(self.info["arguments"], config, os.path.join(self.folder, "run.txt"))
        if self.info["point"] != point or self.info["bench"] != bench:
            raise TableError(f"{self.folder}: run.txt is of {self.info['bench']} at "
                             f"{self.info['point']}")
        self.point, self.bench = point, bench
        self.exit = int(number(self.info["exit"], self.folder))
        self.cpu_min = (number(self.info["user_s"], self.folder)
                        + number(self.info["system_s"], self.folder)) / 60
        table = os.path.join(self.folder, "spec", "table.md")
        self.rows, self.excluded = [], []
        if bench not in FIGURES:
            self.rows, self.excluded = split_rows(read_rows(table), config.rows(bench),
                                                  self.setting, table)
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
                     for about, worst, unit, status in self.rows]
            if self.excluded:
                shown.append("Not applicable: " + ", ".join(f"``{row.name}`` ({why})"
                                                           for row, why in self.excluded))
            shown = shown or reason(self.folder)
        return shown


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def render(runs, plan, config):
    loaded = [Run(runs, point, bench, config) for point, bench in plan]
    commits = sorted({run.info["commit"] for run in loaded})
    lines = [".. Generated by bench/crossed_table.py from the runs of make crossed-corners.",
             "",
             "Crossed corners",
             "===============",
             "",
             f"Each block's shortest bench was run once at each crossing of the specification's "
             f"ranges, on commit {', '.join(commits)} (transistors, schematic netlists). A row is "
             "shown only where its corners and its own values (``at``) include the run's corner "
             "and the values that the run sets. The others are named as not applicable, with "
             "where they hold, and no figure of theirs is claimed. The following table gives "
             "every run.",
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
    excluded = sum(len(run.excluded) for run in loaded)
    rows = "1 row of their benches was" if excluded == 1 else f"{excluded} rows of their benches were"
    lines += ["", f"{failed} of {len(loaded)} runs failed, and {rows} not applicable at their "
              "points.", ""]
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
    parser.add_argument("--config", required=True, help="sign-off configuration of the rows")
    parser.add_argument("--root", default=PROJECT, help="project root, which its includes start from")
    parser.add_argument("--runs", required=True, help="folder holding POINT-BENCH run folders")
    parser.add_argument("--plan", required=True, help="POINT-BENCH names, separated by spaces")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    arguments = parser.parse_args(argv)
    try:
        text, failed = render(arguments.runs, parse_plan(arguments.plan), Config(arguments.config, arguments.root))
    except TableError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 2
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"crossed_table: {failed} of the runs failed, table in {arguments.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
