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
CPU_FIGURE = "bench_cpu_s"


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
# Each run of a bench has its own folder, spec/BENCH/WHERE. signoff writes
# command.log.cmd as the run starts and command.log as it ends, so their
# times give the run's wall time.

_cpu = re.compile(r"^\s*" + CPU_FIGURE + r"\s*=\s*(\S+)\s*$")


def run_cpu(log_path):
    """The bench's own CPU seconds from its log, or None where it printed none."""
    found = None
    with open(log_path, errors="replace") as handle:
        for line in handle:
            match = _cpu.match(line)
            if not match:
                continue
            try:
                found = float(match.group(1))
            except ValueError:
                raise CostError(f"{log_path}: unreadable '{line.strip()}'") from None
            if found < 0:
                raise CostError(f"{log_path}: negative {CPU_FIGURE}")
    return found


def read_run(folder):
    log = os.path.join(folder, "command.log")
    start = os.path.join(folder, "command.log.cmd")
    for path in (log, start):
        if not os.path.isfile(path):
            raise CostError(f"{folder}: no {os.path.basename(path)}")
    wall = os.path.getmtime(log) - os.path.getmtime(start)
    if wall < 0:
        raise CostError(f"{folder}: command.log is older than its command")
    return {"cpu_s": run_cpu(log), "wall_s": wall}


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
# CPU is the sum of what each run printed. A bench that prints no CPU
# figure shows a dash, and one where some runs printed none says how
# many did, so a partial sum never passes for the whole.

def summarise(runs):
    printed = [run["cpu_s"] for run in runs if run["cpu_s"] is not None]
    return {"runs": len(runs),
            "cpu_min": sum(printed) / 60 if printed else None,
            "cpu_runs": len(printed),
            "wall_min": sum(run["wall_s"] for run in runs) / 60,
            "longest_min": max(run["wall_s"] for run in runs) / 60}


def table(report, benches):
    lines = [f"{'bench':<10} {'runs':>5} {'cpu_min':>9} {'wall_min':>9} {'longest_min':>12}"]
    for bench, runs in benches.items():
        row = summarise(runs)
        cpu = "-" if row["cpu_min"] is None else f"{row['cpu_min']:.1f}"
        line = (f"{bench:<10} {row['runs']:>5} {cpu:>9} {row['wall_min']:>9.1f} "
                f"{row['longest_min']:>12.1f}")
        if row["cpu_min"] is not None and row["cpu_runs"] < row["runs"]:
            line += f"  cpu of {row['cpu_runs']} of {row['runs']} runs"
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
