# ======================================================================
# sim.py : ngspice runs for the command benches
# ======================================================================

import os
import re
import subprocess
import sys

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
              ".endc",
              ".options num_threads=1"]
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


def run(corner, name, deck, timeout_steps=None):
    deck_path = corner.path(name + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    return run_file(name, deck_path, corner.dir, corner.path(name + ".log"))


# A deck kept in the tree runs unchanged from a folder that holds the
# files it includes by a relative name.
def run_file(name, deck_path, folder, log_path):
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise SimError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
    for line in result.stdout.splitlines():
        for pattern in _fatal:
            if pattern.search(line):
                raise SimError(f"{name}: '{line.strip()}' in {log_path}")
    return result.stdout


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
