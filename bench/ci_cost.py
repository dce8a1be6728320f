#!/usr/bin/env python3
# ======================================================================
# ci_cost.py : work and CPU of each bench in a sign-off run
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
# A bench run has its own folder, .../spec/BENCH/WHERE, whose command.log
# holds what the bench printed: the specification's runs under spec/ and
# each fault's under its own folder. Every bench prints its work, even
# when it fails, so a run without it is an error and never a zero. CPU
# and wall seconds are the bench's own, because signoff writes every
# command file as the whole call starts and file times would count a
# queued run's wait.

WORK = ("work_gdev", "work_longest_gdev", "work_runs", "work_unread_runs")
TIMES = ("bench_cpu_s", "bench_wall_s")

_figure = re.compile(r"^\s*(" + "|".join(WORK + TIMES) + r")\s*=\s*(\S+)\s*$")


def read_run(folder):
    """Work and seconds that the bench printed; seconds may be None."""
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        raise CostError(f"{folder}: no command.log")
    found = dict.fromkeys(WORK + TIMES)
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
    missing = [name for name in WORK if found[name] is None]
    if missing:
        raise CostError(f"{log}: no {', '.join(missing)}, so the run's work is unknown")
    if found["work_unread_runs"] > 0:
        raise CostError(f"{log}: {found['work_unread_runs']:g} ngspice runs with no accounting")
    if found["work_longest_gdev"] > found["work_gdev"]:
        raise CostError(f"{log}: longest run above the bench's whole work")
    return {"work": found["work_gdev"], "longest": found["work_longest_gdev"],
            "cpu_s": found["bench_cpu_s"], "wall_s": found["bench_wall_s"]}


def run_folders(folder):
    """(group, bench, path) for every bench run below folder."""
    found = []
    for path, names, _ in os.walk(folder):
        if os.path.basename(path) != "spec":
            continue
        group = os.path.relpath(os.path.dirname(path), folder).replace(os.sep, "/")
        for bench in sorted(names):
            bench_folder = os.path.join(path, bench)
            wheres = sorted(name for name in os.listdir(bench_folder)
                            if os.path.isdir(os.path.join(bench_folder, name)))
            if not wheres:
                raise CostError(f"{bench_folder}: no run folder")
            found += [("spec" if group == "." else group, bench,
                       os.path.join(bench_folder, where)) for where in wheres]
        names[:] = []
    return sorted(found)


def read_benches(folder):
    if not os.path.isdir(os.path.join(folder, "spec")):
        raise CostError(f"{folder}: no spec folder")
    benches = {}
    groups = {}
    for group, bench, path in run_folders(folder):
        run = read_run(path)
        benches.setdefault(bench, []).append(run)
        groups.setdefault(group, []).append(run)
    if "spec" not in groups:
        raise CostError(f"{folder}/spec: no bench run")
    return benches, groups


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------
# A time column sums what the runs printed. A bench where some runs
# printed no time says how many did, so a partial sum never passes for
# the whole.

def total(runs, key):
    printed = [run[key] for run in runs if run[key] is not None]
    return (sum(printed) / 60 if printed else None), len(printed)


def cell(value, width, digits=1):
    return f"{'-' if value is None else f'{value:.{digits}f}':>{width}}"


def table(report, benches, groups, w0=None, budget=None):
    lines = [f"{'bench':<10} {'runs':>5} {'work_gdev':>10} {'longest_gdev':>13} "
             f"{'cpu_min':>8} {'wall_min':>9} {'longest_min':>12}"]
    for bench, runs in sorted(benches.items()):
        cpu, cpu_runs = total(runs, "cpu_s")
        wall, wall_runs = total(runs, "wall_s")
        longest = max((run["wall_s"] for run in runs if run["wall_s"] is not None),
                      default=None)
        line = (f"{bench:<10} {len(runs):>5} {cell(sum(run['work'] for run in runs), 10, 3)} "
                f"{cell(max(run['longest'] for run in runs), 13, 3)} {cell(cpu, 8)} "
                f"{cell(wall, 9)} {cell(None if longest is None else longest / 60, 12)}")
        partial = [f"{name} of {count} of {len(runs)} runs"
                   for name, count in (("cpu", cpu_runs), ("wall", wall_runs))
                   if 0 < count < len(runs)]
        if partial:
            line += "  " + ", ".join(partial)
        lines.append(line)

    runs = [run for group in groups.values() for run in group]
    work = sum(run["work"] for run in runs)
    longest = max(run["longest"] for run in runs)
    lines.append(f"work_gdev = {work:.3f}")
    for group, group_runs in sorted(groups.items()):
        if group != "spec":
            lines.append(f"work_gdev[{group}] = {sum(run['work'] for run in group_runs):.3f}")
    lines.append(f"work_longest_run_gdev = {longest:.3f}")
    share = longest / work if work > 0 else None
    lines.append(f"work_longest_share = {'-' if share is None else f'{share:.3f}'}")
    problems = []
    if share is not None and share > 1 / 8:
        problems.append(f"the longest ngspice run is {share:.3f} of the work, above 1/8")
    if w0 is not None:
        lines.append(f"work_w0_gdev = {w0:.3f}")
        lines.append(f"work_share_of_w0 = {work / w0:.3f}")
        if budget is not None and work > budget * w0:
            problems.append(f"the work is {work / w0:.3f} of W0, above the budget of {budget:g}")

    lines.append(f"spec_check_wall_minutes = {report['spec_s'] / 60:.1f}")
    if report["faults_s"] is not None:
        lines.append(f"faults_check_wall_minutes = {report['faults_s'] / 60:.1f}")
    else:
        lines.append("faults_check_wall_minutes = not run")
    lines.append(f"verdict = {report['verdict']}")
    return "\n".join(lines), problems


def main(arguments=None):
    parser = argparse.ArgumentParser(description="work and CPU of each bench")
    parser.add_argument("--run", default=RUN, help="signoff's folder of a whole run")
    parser.add_argument("--w0", type=float, help="recorded work W0 of the budget, Gdev")
    parser.add_argument("--budget", type=float, help="largest share of W0 allowed")
    options = parser.parse_args(arguments)
    if options.budget is not None and options.w0 is None:
        parser.error("--budget needs --w0")
    if options.w0 is not None and not options.w0 > 0:
        parser.error("--w0 must be above 0")
    try:
        text, problems = table(read_report(options.run), *read_benches(options.run),
                               options.w0, options.budget)
    except (CostError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
