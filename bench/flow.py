#!/usr/bin/env python3
# ======================================================================
# flow.py : OpenROAD flow of huadq_logic and its timing
# ======================================================================

import argparse
import os
import re
import subprocess
import sys

PROJECT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG   = os.path.join(PROJECT, "flow", "config.mk")
SDC      = os.path.join(PROJECT, "flow", "constraint.sdc")
TIMER    = os.path.join(PROJECT, "flow", "time.tcl")
RESULTS  = os.path.join("results", "asap7", "huadq_logic", "base")
LOGS     = os.path.join("logs", "asap7", "huadq_logic", "base")
REPORTS  = os.path.join("reports", "asap7", "huadq_logic", "base")

# Liberty of each timed corner, whatever corners the flow repaired
CORNERS  = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

CLOCKS   = ("clk_word", "clk_tx", "clk_rx")
PERIODS  = {"clk_word": 2000.0, "clk_tx": 500.0, "clk_rx": 500.0}

# Bounded crossings and their bounds in the SDC, in ps
CROSSINGS = {"word_tx": 500.0, "fifo_entries": 1400.0, "gray_pointer": 500.0, "reset": 500.0}

# Timed paths of each crossing, one an endpoint
#
# The eight DQ load one pattern word, so synthesis merges their copies of
# the 16:4 stage into one. Bits 0 to 3 go straight to tx_bits, and the
# shift register keeps bits 4 to 15 only, as its bits 0 to 3 are never
# read. The word_tx count is therefore that of synthesis, not of the RTL.
PATHS = {
    "word_tx":      17,     # 4 tx_bits and 12 shift flip-flops of the word, and toggle_sync[0]
    "fifo_entries": 128,    # raw_word, 16 flip-flops a DQ, each reading one of four entries
    "gray_pointer": 2,      # gray_meta, one flip-flop a pointer bit
    "reset":        4,      # both flip-flops of the clk_tx and clk_rx reset synchronisers
}

CORNER_FIGURES = tuple(f"{clock}_period_ps" for clock in CLOCKS) + \
                 tuple(f"crossing_{name}_paths" for name in CROSSINGS) + \
                 ("unconstrained_endpoints", "endpoints", "setup_slack_ps", "hold_slack_ps", "time_done")
BOUND_FIGURES  = tuple(f"crossing_{name}_bound_ps" for name in CROSSINGS)

STAGES = (("synthesis", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"),
          ("global_route", "5_1_"), ("detailed_route", "5_2_"), ("finish", ("5_3_", "6_")))


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def figures(text, names):
    """Lines `name = number` of a report for the given names; one with no number fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FlowError(f"unparsed figure line: {line.strip()}")
    return found


def sdc_warnings(text):
    """Warnings and errors printed while the SDC was read."""
    match = re.search(r"^sdc_read: begin$(.*?)^sdc_read: end$", text, re.S | re.M)
    if not match:
        raise FlowError("no complete SDC read in the timing log")
    return [line for line in match.group(1).splitlines()
            if re.search(r"warning|error", line, re.I)]


def corner(text):
    """Figures of one corner's timing log, in ps."""
    warnings = sdc_warnings(text)
    if warnings:
        raise FlowError("the SDC was read with warnings: " + "; ".join(warnings))
    found = figures(text, CORNER_FIGURES + BOUND_FIGURES)
    missing = [name for name in CORNER_FIGURES if name not in found]
    if missing:
        raise FlowError("timing log without " + ", ".join(missing))
    if found["endpoints"] <= 0:
        raise FlowError("no timing endpoints")

    # A false path over a crossing leaves it with no timed path
    for name in CROSSINGS:
        if found[f"crossing_{name}_paths"] <= 0:
            raise FlowError(f"crossing {name} has no timed path")
        if f"crossing_{name}_bound_ps" not in found:
            raise FlowError(f"timing log without crossing_{name}_bound_ps")

    for name in ("setup_slack_ps", "hold_slack_ps"):
        if abs(found[name]) > 1e9:
            raise FlowError(f"{name} is infinite, so nothing was timed")
    return found


def worst(corners):
    """Bench figures from the timed corners: the worse slack of all, in ns."""
    if not corners:
        raise FlowError("no corner was timed")
    result = {
        "setup_slack_ns": min(found["setup_slack_ps"] for found in corners.values()) / 1000,
        "hold_slack_ns":  min(found["hold_slack_ps"] for found in corners.values()) / 1000,
        "unconstrained_endpoints": max(found["unconstrained_endpoints"] for found in corners.values()),
    }
    for clock in CLOCKS:
        periods = {found[f"{clock}_period_ps"] for found in corners.values()}
        if len(periods) != 1:
            raise FlowError(f"{clock} is timed at different periods: {sorted(periods)}")
        result[f"{clock}_period_ps"] = periods.pop()
    for name in CROSSINGS:
        bounds = {found[f"crossing_{name}_bound_ps"] for found in corners.values()}
        if len(bounds) != 1:
            raise FlowError(f"crossing {name} is timed at different bounds: {sorted(bounds)}")
        result[f"crossing_{name}_bound_ps"] = bounds.pop()
        result[f"crossing_{name}_paths"] = min(found[f"crossing_{name}_paths"] for found in corners.values())
    for name, found in sorted(corners.items()):
        result[f"setup_slack_{name}_ns"] = found["setup_slack_ps"] / 1000
        result[f"hold_slack_{name}_ns"] = found["hold_slack_ps"] / 1000
    return result


def route_violations(report, log):
    """Violations left by the detailed router: its report, checked against its log."""
    if report is None:
        raise FlowError("no detailed route report")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    counts = re.findall(r"Number of violations = (\d+)", log or "")
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's log ends at {counts[-1]} violations, its report lists {listed}")
    if not re.search(r"Complete detail routing", log):
        raise FlowError("the detailed route log does not end its routing")
    return listed


def elapsed(text):
    """Wall seconds of one flow log, from its last `Elapsed time` line."""
    times = re.findall(r"Elapsed time: (\d+(?::\d+)*(?:\.\d+)?)\[h:\]min:sec", text)
    if not times:
        raise FlowError("no elapsed time in the log")
    seconds = 0.0
    for part in times[-1].split(":"):
        seconds = seconds * 60 + float(part)
    return seconds


def stage_minutes(logs):
    """Wall minutes of each stage from {log name: text}."""
    result = {}
    for stage, prefixes in STAGES:
        names = [name for name in logs if name.startswith(prefixes)]
        if not names:
            raise FlowError(f"no log of stage {stage}")
        result[f"{stage}_minutes"] = sum(elapsed(logs[name]) for name in names) / 60
    result["flow_minutes"] = sum(result.values())
    return result


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def orfs(work, targets, cores, log):
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={os.path.relpath(CONFIG, work)}", "WORK_HOME=.",
               f"NUM_CORES={cores}"] + targets
    with open(os.path.join(work, log), "w") as output:
        return subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT).returncode


def variable(work, name):
    command = ["make", "-s", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={os.path.relpath(CONFIG, work)}", "WORK_HOME=.", f"print-{name}"]
    output = subprocess.run(command, cwd=work, capture_output=True, text=True).stdout
    match = re.search(rf"^{name}: (.+)$", output, re.M)
    if not match or not match.group(1).split():
        raise FlowError(f"the flow gives no {name}")
    return match.group(1).split()


def time_corner(work, name, odb, spef):
    environment = dict(os.environ,
                       TIME_LIBERTY=" ".join(variable(work, CORNERS[name])),
                       TIME_ODB=odb, TIME_SDC=os.path.relpath(SDC, work))
    if spef:
        environment["TIME_SPEF"] = spef
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", os.path.relpath(TIMER, work)],
                         cwd=work, env=environment, capture_output=True, text=True)
    text = run.stdout + run.stderr
    with open(os.path.join(work, f"time_{name}.log"), "w") as log:
        log.write(text)
    if run.returncode != 0:
        raise FlowError(f"timing at {name} stopped with status {run.returncode}")
    return corner(text)


def read(work, path):
    full = os.path.join(work, path)
    if not os.path.exists(full):
        return None
    with open(full, errors="replace") as handle:
        return handle.read()


def routed(work, cores, rerun=True):
    status = orfs(work, [], cores, "flow.log") if rerun else 0
    logs = {name: read(work, os.path.join(LOGS, name))
            for name in sorted(os.listdir(os.path.join(work, LOGS)))
            if name.endswith(".log")} if os.path.isdir(os.path.join(work, LOGS)) else {}
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}, see {work}/flow.log")
    result = stage_minutes(logs)

    for path in ("6_final.odb", "6_final.spef"):
        if not os.path.exists(os.path.join(work, RESULTS, path)):
            raise FlowError(f"the flow wrote no {path}")
    corners = {name: time_corner(work, name, os.path.join(RESULTS, "6_final.odb"),
                                 os.path.join(RESULTS, "6_final.spef"))
               for name in CORNERS}
    result.update(worst(corners))
    result["route_violations"] = route_violations(read(work, os.path.join(REPORTS, "5_route_drc.rpt")),
                                                  logs.get("5_2_route.log"))
    return result


def early(work, cores):
    """Synthesis and the SDC on its netlist, held to the specified periods, bounds and counts."""
    status = orfs(work, ["synth"], cores, "synth.log")
    if status != 0:
        raise FlowError(f"synthesis stopped with status {status}, see {work}/synth.log")
    corners = {name: time_corner(work, name, os.path.join(RESULTS, "1_synth.odb"), None)
               for name in CORNERS}
    result = {name: value for name, value in worst(corners).items() if "slack" not in name}
    return result, unheld(result)


def unheld(result):
    """Early check figures off the specified periods, the SDC's bounds and the path counts."""
    wrong = [f"{clock} period {result[f'{clock}_period_ps']:g} ps, not {period:g}"
             for clock, period in PERIODS.items() if result[f"{clock}_period_ps"] != period]
    if result["unconstrained_endpoints"] != 0:
        wrong.append(f"{result['unconstrained_endpoints']:g} unconstrained endpoints")
    wrong += [f"crossing {name} bound {result[f'crossing_{name}_bound_ps']:g} ps, not {bound:g}"
              for name, bound in CROSSINGS.items() if result[f"crossing_{name}_bound_ps"] != bound]

    # A false path over part of a crossing leaves its bound on the other paths
    wrong += [f"crossing {name} {result[f'crossing_{name}_paths']:g} paths, not {paths}"
              for name, paths in PATHS.items() if result[f"crossing_{name}_paths"] != paths]
    return wrong


def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow of huadq_logic")
    parser.add_argument("--early", action="store_true",
                        help="synthesis and an STA read of the SDC only")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow/run"))
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", os.cpu_count())))
    parser.add_argument("--time-only", action="store_true",
                        help="time a finished flow in WORK/flow again, without running it")
    options = parser.parse_args()

    if not os.environ.get("FLOW_HOME"):
        print("error: FLOW_HOME is not set", file=sys.stderr)
        return 1
    work = os.path.join(options.work, "early" if options.early else "flow")
    os.makedirs(work, exist_ok=True)

    try:
        if options.early:
            result, wrong = early(work, options.cores)
        else:
            result, wrong = routed(work, options.cores, not options.time_only), []
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    # No ngspice run, so no device evaluation
    print("work_gdev = 0\nwork_longest_gdev = 0\nwork_runs = 0\nwork_unread_runs = 0")
    for problem in wrong:
        print(f"flow-check: {problem}", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
