# ======================================================================
# sim.py : ngspice runs for the command benches
# ======================================================================

import atexit
import os
import re
import resource
import subprocess
import sys
import threading
import time

UI = 125e-12
OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                    "asap7", "models", "osdi", "bsimcmg.osdi")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SimError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------
# Corner from signoff
# ----------------------------------------------------------------------

_work_printed_at_exit = []


class Corner:
    def __init__(self):
        required = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                    "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in required if not os.environ.get(name)]
        if missing:
            raise SimError("not started by signoff, missing " + ", ".join(missing))
        self.dir = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.name = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ.get("SIGNOFF_PROCESS", self.name)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        # The work is printed however the bench ends, so a failed or
        # faulted run still counts in the sign-off's total.
        if not _work_printed_at_exit:
            atexit.register(print_work)
            _work_printed_at_exit.append(True)
        self.params = {}
        for key in ("RES_SCALE", "WIRE_CAP", "CHANNEL_LOSS_DB", "OFFSET_SIGMA",
                    "JITTER_RMS", "NOISE_RMS"):
            value = os.environ.get("SIGNOFF_" + key)
            if value is None or value == "":
                raise SimError(f"parameter SIGNOFF_{key} is not set")
            self.params[key.lower()] = float(value)

    def param(self, name):
        return self.params[name]

    def path(self, name):
        return os.path.join(self.dir, name)


# ----------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------
# A whole sign-off runs one bench run a core, so CI sets HUADQ_WORKERS
# to 1 and every bench then runs its decks one at a time.

def workers(default):
    text = os.environ.get("HUADQ_WORKERS", "")
    if not text:
        return default
    if not text.isdigit() or int(text) < 1:
        raise SimError(f"HUADQ_WORKERS is '{text}', not a count of 1 or more")
    return int(text)


# ----------------------------------------------------------------------
# Deck preamble
# ----------------------------------------------------------------------

def preamble(corner, title, includes=()):
    lines = [f"* {title}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    for name in includes:
        lines.append(f".include {os.path.join(ROOT, name)}")
    lines += [".control",
              f"pre_osdi {OSDI}",
              "inventory",
              ".endc",
              ".options acct num_threads=1"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Run and check
# ----------------------------------------------------------------------
# ngspice can stop a transient and still exit 0, and a failed .meas keeps
# its old value, so the log is searched for either before any figure is used.

_fatal = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b", r"\bfailed\b", r"timestep too small",
    r"simulation\(s\) aborted", r"singular matrix", r"no such vector",
    r"cannot recover", r"gmin stepping failed", r"source stepping failed",
    r"unknown (subckt|model|parameter)", r"could not find", r"fatal")]

_measure = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


# Block runs go side by side in threads, so each run's CPU is read from
# its own wait4 and summed for the thread that waited for it.
_thread = threading.local()


_started = time.monotonic()


def child_cpu():
    """CPU seconds of every child process that has ended, for bench_cpu_s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_wall():
    """Wall seconds since the bench script started, for bench_wall_s."""
    return time.monotonic() - _started


def thread_cpu():
    """CPU seconds of the ngspice runs that this thread has waited for."""
    return getattr(_thread, "cpu", 0.0)


def _ngspice(deck_path, folder):
    process = subprocess.Popen(["ngspice", "-b", deck_path], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with process.stdout:
        output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    _thread.cpu = thread_cpu() + usage.ru_utime + usage.ru_stime
    return output, process.returncode


# ----------------------------------------------------------------------
# Work of the ngspice runs
# ----------------------------------------------------------------------
# A run's work is its BSIM-CMG instances, from the inventory that the
# preamble asks for, times its Newton iterations, from ngspice's own
# accounting (.options acct in batch decks, rusage in .control decks).
# Both counts are read from the log, and the last iteration count wins,
# because it is cumulative over the analyses of one circuit.

class AccountError(SimError):
    pass


_iterations = re.compile(r"^Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)
_inventory_entry = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(\d+)\s*$")

FINFET_MODEL = "bsimcmg_va"


def finfet_instances(log):
    """BSIM-CMG instances in the circuit inventory of an ngspice log."""
    lines = log.splitlines()
    heads = [index for index, line in enumerate(lines) if line.strip() == "Circuit Inventory"]
    if len(heads) != 1:
        raise AccountError(f"{len(heads)} circuit inventories in the log, expected 1")
    counts = {}
    for line in lines[heads[0] + 1:]:
        if not line.strip():
            if counts:
                break
            continue
        match = _inventory_entry.match(line)
        if not match:
            raise AccountError(f"unreadable inventory line '{line.strip()}'")
        counts[match.group(1)] = int(match.group(2))
    if not counts:
        raise AccountError("empty circuit inventory")
    return counts.get(FINFET_MODEL, 0)


def newton_iterations(log):
    """Total Newton iterations of the last accounting in an ngspice log."""
    found = _iterations.findall(log)
    if not found:
        raise AccountError("no 'Total iterations' in the log")
    return int(found[-1])


class Work:
    """Device evaluations of every ngspice run of this bench process."""

    def __init__(self):
        self.runs = []
        self.unread = []
        self.lock = threading.Lock()

    def add(self, name, log):
        try:
            instances, iterations = finfet_instances(log), newton_iterations(log)
        except AccountError:
            with self.lock:
                self.unread.append(name)
            raise
        with self.lock:
            self.runs.append((name, instances, iterations))
        return instances * iterations

    def figures(self):
        with self.lock:
            work = [instances * iterations for _, instances, iterations in self.runs]
            return {"work_gdev": sum(work) / 1e9,
                    "work_longest_gdev": max(work, default=0) / 1e9,
                    "work_runs": len(work),
                    "work_unread_runs": len(self.unread)}


WORK = Work()


def print_work():
    for name, value in WORK.figures().items():
        figure(name, value)
    sys.stdout.flush()


def run(corner, name, deck, timeout_steps=None):
    deck_path = corner.path(name + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    return run_file(name, deck_path, corner.dir, corner.path(name + ".log"))


# A deck kept in the tree runs unchanged from a folder that holds the
# files it includes by a relative name.
def run_file(name, deck_path, folder, log_path):
    output, status = _ngspice(deck_path, folder)
    with open(log_path, "w") as handle:
        handle.write(output)
    try:
        WORK.add(name, output)
    except AccountError as error:
        raise AccountError(f"{name}: {error}, see {log_path}") from None
    if status != 0:
        raise SimError(f"{name}: ngspice exit {status}, see {log_path}")
    for line in output.splitlines():
        for pattern in _fatal:
            if pattern.search(line):
                raise SimError(f"{name}: '{line.strip()}' in {log_path}")
    return output


# ----------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------
# A deck in bench/ includes NAME.param, which the bench script writes into
# the run folder before each run with the corner, the codes and any data
# pattern. ngspice started on the deck from that folder repeats the run.

BENCH = os.path.join(ROOT, "bench")

_scales = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
_number = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+))(e[-+]?\d+)?(meg|[fpnumkg])?$", re.IGNORECASE)
_param = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def spice_number(text):
    match = _number.match(text)
    if not match:
        raise SimError(f"'{text}' is not a plain SPICE number")
    mantissa, exponent, scale = match.groups()
    power = int(exponent[1:]) if exponent else 0
    if scale:
        power += _scales[scale.lower()]
    return float(f"{mantissa}e{power}")


def deck_params(deck):
    """Plain numbers given by .param lines of a bench deck."""
    values = {}
    with open(os.path.join(BENCH, deck)) as handle:
        for line in handle:
            match = _param.match(line.split("$")[0].strip())
            if match and not match.group(2).startswith("{"):
                values[match.group(1).lower()] = spice_number(match.group(2))
    return values


def write_params(corner, deck, params, lines=()):
    stem = os.path.splitext(deck)[0]
    width = max((len(name) for name in params), default=0)
    text = [f"* {stem}.param : written by {os.path.basename(sys.argv[0])} for the last run",
            f".include {corner.header}",
            f".include {corner.netlist}",
            ".control",
            f"pre_osdi {OSDI}",
            "inventory",
            ".endc",
            ".options acct"]
    text += [f".param {name:<{width}} = {value:.6g}" for name, value in params.items()]
    text += list(lines)
    with open(corner.path(stem + ".param"), "w") as handle:
        handle.write("\n".join(text) + "\n")


def run_deck(corner, name, deck, params, lines=(), outputs=()):
    """Run a bench deck, with the tables it must write removed first."""
    for output in outputs:
        if os.path.exists(corner.path(output)):
            os.remove(corner.path(output))
    write_params(corner, deck, params, lines)
    log = run_file(name, os.path.join(BENCH, deck), corner.dir,
                   corner.path(name + ".log"))
    for output in outputs:
        if not os.path.isfile(corner.path(output)):
            raise SimError(f"{name}: {output} was not written")
    return log


def measures(log, expected=()):
    values = {}
    for line in log.splitlines():
        match = _measure.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in expected if name.lower() not in values]
    if missing:
        raise SimError("measures missing: " + ", ".join(missing))
    return values


# ----------------------------------------------------------------------
# wrdata columns
# ----------------------------------------------------------------------
# Written with wr_singlescale and wr_vecnames: one header line, then time
# and one column per vector.

def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise SimError(f"{path}: no header line")
        columns = [[] for _ in names]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise SimError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            for column, field in zip(columns, fields):
                column.append(float(field))
    if not columns[0]:
        raise SimError(f"{path}: no data rows")
    return dict(zip(names, columns))


def read_wave(path):
    """read_columns, with a missing file or a bad number as a SimError."""
    if not os.path.isfile(path):
        raise SimError(f"{path} was not written")
    try:
        return read_columns(path)
    except ValueError as error:
        raise SimError(f"{path}: {error}") from error


# ----------------------------------------------------------------------
# Waveform crossings
# ----------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Times where values cross level in the given direction, interpolated."""
    if len(time) != len(values) or len(time) < 2:
        raise SimError("waveform has fewer than two points or unequal columns")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def figure(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------
# Self-test
# ----------------------------------------------------------------------

class SelfTest:
    def __init__(self):
        self.failures = []

    def check(self, name, condition):
        if not condition:
            self.failures.append(name)

    def expect_error(self, name, action):
        try:
            action()
        except SimError:
            return
        self.failures.append(name)

    def report(self):
        for name in self.failures:
            print(f"FAIL {name}", file=sys.stderr)
        print(f"self-test: {len(self.failures)} failed", file=sys.stderr)
        return 1 if self.failures else 0


# ----------------------------------------------------------------------
# Bench entry
# ----------------------------------------------------------------------
# The figures are printed only once every run and measure of the corner
# has succeeded, so a failed bench never leaves a partial set behind. A
# block that ran but failed, such as one with bit errors, still prints
# its figures and then exits 1.

def report(figures, verdict=None):
    """Print the figures and any failure verdict finds in them; 1 on a failure."""
    for name, value in figures.items():
        figure(name, value)
    problems = verdict(figures) if verdict else []
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(bench, self_test, verdict=None):
    arguments = sys.argv[1:]
    if arguments == ["--self-test"]:
        return self_test()
    if arguments:
        fail(f"usage: {os.path.basename(sys.argv[0])} [--self-test]")
    try:
        figures = bench(Corner())
    except (SimError, OSError, ValueError, KeyError) as error:
        fail(str(error))
    return report(figures, verdict)
