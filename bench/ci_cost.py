#!/usr/bin/env python3
# ======================================================================
# ci_cost.py : CPU and wall minutes of each bench in a sign-off run
# ======================================================================

import argparse
import json
import os
import re
import sys

RUN = os.path.join("build", "signoff", "huadq")


class CostError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def check_seconds(report, name):
    """Wall seconds of one check of report.json, or None when it did not run."""
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise CostError("report.json has no checks")
    if name not in checks:
        return None
    seconds = checks[name].get("seconds") if isinstance(checks[name], dict) else None
    if not isinstance(seconds, (int, float)) or seconds < 0:
        raise CostError(f"report.json: check {name} has no seconds")
    return float(seconds)


def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise CostError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CostError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise CostError(f"{path}: no verdict")
    spec = check_seconds(report, "spec")
    if spec is None:
        raise CostError(f"{path}: the spec check did not run")
    return {"verdict": report["verdict"], "spec_s": spec,
            "faults_s": check_seconds(report, "faults")}


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
# Each run of a bench has its own folder, spec/BENCH/WHERE, whose
# command.log holds what the bench printed. The benches print their own
# CPU and wall seconds, because signoff writes every run's command file
# as the whole call starts, so file times would count a queued run's wait.

FIGURES = ("bench_cpu_s", "bench_wall_s")

_figure = re.compile(r"^\s*(" + "|".join(FIGURES) + r")\s*=\s*(\S+)\s*$")


def read_run(folder):
    """The bench's own CPU and wall seconds, each None where it printed none."""
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        raise CostError(f"{folder}: no command.log")
    found = dict.fromkeys(FIGURES)
    with open(log, errors="replace") as handle:
        for line in handle:
            match = _figure.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise CostError(f"{log}: unreadable '{line.strip()}'") from None
            if not value >= 0:
                raise CostError(f"{log}: {match.group(1)} is {value:g}")
            found[match.group(1)] = value
    return {"cpu_s": found["bench_cpu_s"], "wall_s": found["bench_wall_s"]}


def read_benches(folder):
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise CostError(f"{folder}: no spec folder")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        runs = [read_run(os.path.join(bench_folder, where))
                for where in sorted(os.listdir(bench_folder))
                if os.path.isdir(os.path.join(bench_folder, where))]
        if not runs:
            raise CostError(f"{bench_folder}: no run folder")
        benches[bench] = runs
    if not benches:
        raise CostError(f"{spec}: no bench folder")
    return benches


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------
# Each column is the sum of what the runs printed, and the longest run's
# wall time. A bench that prints no figure shows a dash, and one where
# some runs printed none says how many did, so a partial sum never
# passes for the whole.

def total(runs, key):
    printed = [run[key] for run in runs if run[key] is not None]
    return (sum(printed) / 60 if printed else None), len(printed)


def cell(value, width):
    return f"{'-' if value is None else f'{value:.1f}':>{width}}"


def table(report, benches):
    lines = [f"{'bench':<10} {'runs':>5} {'cpu_min':>9} {'wall_min':>9} {'longest_min':>12}"]
    for bench, runs in benches.items():
        cpu, cpu_runs = total(runs, "cpu_s")
        wall, wall_runs = total(runs, "wall_s")
        longest = max((run["wall_s"] for run in runs if run["wall_s"] is not None),
                      default=None)
        line = (f"{bench:<10} {len(runs):>5} {cell(cpu, 9)} {cell(wall, 9)} "
                f"{cell(None if longest is None else longest / 60, 12)}")
        partial = [f"{name} of {count} of {len(runs)} runs"
                   for name, count in (("cpu", cpu_runs), ("wall", wall_runs))
                   if 0 < count < len(runs)]
        if partial:
            line += "  " + ", ".join(partial)
        lines.append(line)
    lines.append(f"spec_check_wall_minutes = {report['spec_s'] / 60:.1f}")
    if report["faults_s"] is not None:
        lines.append(f"faults_check_wall_minutes = {report['faults_s'] / 60:.1f}")
    else:
        lines.append("faults_check_wall_minutes = not run")
    lines.append(f"verdict = {report['verdict']}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="CPU and wall minutes of each bench")
    parser.add_argument("--run", default=RUN, help="signoff's folder of a whole run")
    options = parser.parse_args(arguments)
    try:
        text = table(read_report(options.run), read_benches(options.run))
    except (CostError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
