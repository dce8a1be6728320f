# ======================================================================
# capture.py : slicer capture, trip point and Vref DAC bench
# ======================================================================

import contextlib
import io
import math
import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks
import prbs
import sim

SLICERS       = sim.deck_params("capture_circuit.sp")
OFFSET        = sim.deck_params("capture_offset.sp")

UI            = SLICERS["ui"]
PERIOD        = 4 * UI
BUFFER_DELAY  = 20e-12      # expected BUFx4 delay, centres the data on the decision
DATA_EDGE     = 40e-12
OVERDRIVE     = 2e-3
CODE_MID      = 32
CODES         = 64
DAC_GROUP     = 8
BITS          = 40
RAMP_FROM     = -5e-3
RAMP_TO       = 15e-3
RAMP_STEPS    = 40


class BenchError(sim.SimError):
    pass


# ----------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------

def value_at(times, values, instant):
    """Linear interpolation of values at instant, which must lie inside the record."""
    if not times or instant < times[0] or instant > times[-1]:
        raise BenchError(f"instant {instant:.4g} s outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (instant - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def logic_level(value, vdd):
    """1 or 0 for a settled CMOS level, an error for anything in between."""
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise BenchError(f"level {value:.3f} V is neither 0 nor 1")


def decision_edges(times, clock, vdd, first, count, spacing, window):
    """Rising clock crossings, one expected every spacing from first, within window."""
    edges = sim.crossings(times, clock, vdd / 2, True)
    if len(edges) < count:
        raise BenchError(f"{len(edges)} clock edges, expected {count}")
    for index, edge in enumerate(edges[:count]):
        expected = first + index * spacing
        if not expected <= edge <= expected + window:
            raise BenchError(f"clock edge {index} at {edge:.4g} s, expected after {expected:.4g} s")
    return edges[:count]


def trip_point(differences, decisions):
    """Input difference midway between the last 0 and the first 1 of a rising ramp."""
    if len(differences) != len(decisions) or not decisions:
        raise BenchError("ramp decisions missing")
    if 1 not in decisions or 0 not in decisions:
        raise BenchError("the ramp does not cross the trip point")
    first_one = decisions.index(1)
    if any(value != 1 for value in decisions[first_one:]):
        raise BenchError("decisions along the ramp are not monotonic")
    if differences[first_one] <= differences[first_one - 1]:
        raise BenchError("the ramp does not rise")
    return (differences[first_one - 1] + differences[first_one]) / 2


def dac_figures(levels):
    """Lowest and highest level, largest step and count of non-rising steps."""
    if len(levels) != CODES:
        raise BenchError(f"{len(levels)} Vref codes read, expected {CODES}")
    steps = [high - low for low, high in zip(levels, levels[1:])]
    return min(levels), max(levels), max(steps), sum(1 for step in steps if step <= 0)


# ----------------------------------------------------------------------
# Vref DAC transfer
# ----------------------------------------------------------------------

_level = re.compile(r"^\s*v\(vref(\d+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def dac_settings(vdd, first):
    """.nodeset levels of the eight DACs and their slicers from code first."""
    settings = []
    for slot in range(DAC_GROUP):
        nodes, level = blocks.dac_nodes(vdd, first + slot, f"xload{slot}.xdac")
        settings += [f"v({name})={value:.6g}" for name, value in nodes.items()]
        settings.append(f"v(vref{slot})={level:.6g}")
        for slicer in range(4):
            settings += blocks.slicer_rest(vdd, f"xload{slot}.xslicer{slicer}",
                                           f"xload{slot}.q{slicer}", f"xload{slot}.qb{slicer}",
                                           level)
    return settings


def read_levels(path, first):
    """Levels of codes first to first+7 from the deck's print listing."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} was not written")
    levels = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = _level.match(line)
            if not match:
                raise BenchError(f"{path}: unparsed line '{line.strip()}'")
            levels[first + int(match.group(1))] = float(match.group(2))
    if sorted(levels) != list(range(first, first + DAC_GROUP)):
        raise BenchError(f"{path}: codes {sorted(levels)} read, expected {first} to "
                         f"{first + DAC_GROUP - 1}")
    return levels


def run_dac(corner):
    levels = {}
    for first in range(0, CODES, DAC_GROUP):
        sim.run_deck(corner, f"dac_{first}", "capture_dac.sp", {"first": first},
                     blocks.wrapped(".nodeset", dac_settings(corner.vdd, first)),
                     outputs=["capture_dac.txt"])
        levels.update(read_levels(corner.path("capture_dac.txt"), first))
    return [levels[code] for code in range(CODES)]


# ----------------------------------------------------------------------
# Start state
# ----------------------------------------------------------------------
# capture_start.sp settles the circuit from zero up to its first clock
# edge. Its last point presets the capture run's operating point, with
# the DAC at its ladder levels and vref at the level of the DAC run.
# ngspice cannot preset the models' internal nodes (named with #).

START_NODES = ("pad", "ph0", "ph1", "ph2", "ph3", "q0", "qn0", "rx0", "xdac.tap0")


def read_raw(path):
    """Node voltages at the last point of an ASCII raw file from ngspice."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} was not written")
    with open(path) as handle:
        head, found_values, values = handle.read().partition("\nValues:\n")
    head, found_variables, listing = head.partition("\nVariables:\n")
    if not found_values or not found_variables:
        raise BenchError(f"{path}: no list of variables and values")
    fields = dict((key.strip(), value.strip()) for key, _, value in
                  (line.partition(":") for line in head.splitlines()))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no count of variables and points") from None
    if fields.get("Flags") != "real":
        raise BenchError(f"{path}: not a real listing")
    variables = [line.split() for line in listing.splitlines()]
    if [row[:1] for row in variables] != [[str(index)] for index in range(count)] \
            or any(len(row) != 3 for row in variables):
        raise BenchError(f"{path}: garbled list of {count} variables")
    words = values.split()
    if points < 1 or len(words) != points * (count + 1) or words[-count - 1] != str(points - 1):
        raise BenchError(f"{path}: {len(words)} words, expected {points} points of {count} values")
    voltages = {}
    for (_, name, kind), word in zip(variables, words[-count:]):
        if kind != "voltage" or "#" in name:
            continue
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{path}: {name} reads '{word}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}: {name} reads '{word}'")
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = value
    missing = [node for node in START_NODES if node not in voltages]
    if missing:
        raise BenchError(f"{path}: no level of {', '.join(missing)}")
    return voltages


def start_state(corner, source, vref):
    """.nodeset levels of the capture run."""
    sim.run_deck(corner, "capture_start", "capture_start.sp", {"code": CODE_MID}, [source],
                 outputs=["capture_start.raw"])
    return start_levels(read_raw(corner.path("capture_start.raw")), corner.vdd, vref)


def start_levels(state, vdd, vref):
    clocked = [name for name in ("ph0", "ph1", "ph2", "ph3") if state[name] > 0.1 * vdd]
    if clocked:
        raise BenchError(f"{', '.join(clocked)} high before the first clock edge")
    levels = dict(state)
    levels.update(blocks.dac_nodes(vdd, CODE_MID, "xdac")[0])
    levels["vref"] = vref
    return [f"v({name})={value:.6g}" for name, value in sorted(levels.items())]


# ----------------------------------------------------------------------
# Four-slicer capture
# ----------------------------------------------------------------------

def run_capture(corner, vref):
    start = SLICERS["start"]
    bits = prbs.prbs7(BITS)
    streams = prbs.lanes(bits)
    if len(set(map(tuple, streams))) != 4:
        raise BenchError("two slicers get the same bits, so the bit order is not checked")
    centre = start + BUFFER_DELAY
    points = prbs.pwl(bits, centre - UI / 2, UI, DATA_EDGE, vref + OVERDRIVE, vref - OVERDRIVE)
    source = f"Vpad pad_source 0 PWL({points})"
    settings = start_state(corner, source, vref)
    stop = start + (BITS + 6) * UI
    sim.run_deck(corner, "capture", "capture_slicers.sp", {"code": CODE_MID, "stop": stop},
                 [source] + blocks.wrapped(".nodeset", settings), outputs=["capture_slicers.txt"])

    wave = sim.read_wave(corner.path("capture_slicers.txt"))
    times = wave["time"]
    vdd = corner.vdd
    errors = 0
    overdrive_worst = None
    kickback_worst = 0.0
    delay_worst = None
    for slicer in range(4):
        count = len(range(slicer, BITS, 4))
        edges = decision_edges(times, wave[f"v(ph{slicer})"], vdd, start + slicer * UI,
                               count, PERIOD, 0.5 * UI)
        q_column = wave[f"v(q{slicer})"]
        q_rising = sim.crossings(times, q_column, vdd / 2, True)
        q_falling = sim.crossings(times, q_column, vdd / 2, False)
        previous = None
        for index, edge in enumerate(edges):
            bit_index = 4 * index + slicer
            sent = bits[bit_index]

            difference = value_at(times, wave["v(pad)"], edge) - value_at(times, wave["v(vref)"], edge)
            toward = difference if sent else -difference
            overdrive_worst = toward if overdrive_worst is None else min(overdrive_worst, toward)
            kickback_worst = max(kickback_worst, abs(value_at(times, wave["v(vref)"], edge) - vref))

            decided = logic_level(value_at(times, q_column, edge + 2 * UI - 10e-12), vdd)

            if previous is not None and decided != previous:
                changes = q_rising if decided else q_falling
                inside = [time for time in changes if edge < time < edge + 2 * UI]
                if len(inside) != 1:
                    raise BenchError(f"slicer {slicer} bit {bit_index}: {len(inside)} q edges after its decision")
                delay = inside[0] - edge
                delay_worst = delay if delay_worst is None else max(delay_worst, delay)
            previous = decided
    if delay_worst is None:
        raise BenchError("no slicer output changed, so no delay was measured")

    # Retimed word on each ph3 edge, the four bits decided 7 to 4 UI before it
    words = BITS // 4
    reads = decision_edges(times, wave["v(ph3)"], vdd, start + 3 * UI, words + 1, PERIOD,
                           0.5 * UI)
    for word, read in enumerate(reads[1:]):
        for slicer in range(4):
            received = logic_level(value_at(times, wave[f"v(rx{slicer})"], read), vdd)
            errors += received != bits[4 * word + slicer]
    return {"errors": errors, "bits": BITS, "delay": delay_worst,
            "overdrive": overdrive_worst, "kickback": kickback_worst}


# ----------------------------------------------------------------------
# Trip point with vos = 0 and vos = 10 mV
# ----------------------------------------------------------------------
# A slow staircase on inp crosses the trip point of two slicers, one with
# each vos. inn sits at the mid-code Vref behind a source resistor.

def run_offset(corner, vref):
    start = OFFSET["start"]
    period = 4 * OFFSET["ui"]
    step = (RAMP_TO - RAMP_FROM) / (RAMP_STEPS - 1)
    centre = start + BUFFER_DELAY
    levels = [vref + RAMP_FROM + index * step for index in range(RAMP_STEPS)]
    points = [(0.0, levels[0])]
    for index in range(1, RAMP_STEPS):
        boundary = centre + (index - 0.5) * period
        points.append((boundary - DATA_EDGE / 2, levels[index - 1]))
        points.append((boundary + DATA_EDGE / 2, levels[index]))
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    stop = start + (RAMP_STEPS + 1) * period
    sources = [f"Vin_{name} in_{name}_source 0 PWL({text})" for name in ("plain", "shifted")]
    sim.run_deck(corner, "offset", "capture_offset.sp", {"vref": vref, "stop": stop}, sources,
                 outputs=["capture_offset.txt"])

    wave = sim.read_wave(corner.path("capture_offset.txt"))
    times = wave["time"]
    edges = decision_edges(times, wave["v(clk)"], corner.vdd, start, RAMP_STEPS, period, 0.5 * UI)
    trips = {}
    for name in ("plain", "shifted"):
        differences = [value_at(times, wave[f"v(in_{name})"], edge) - value_at(times, wave["v(ref)"], edge)
                       for edge in edges]
        decisions = [logic_level(value_at(times, wave[f"v(q_{name})"], edge + 2 * UI), corner.vdd)
                     for edge in edges]
        trips[name] = trip_point(differences, decisions)
    return trips


# ----------------------------------------------------------------------
# Self-test of the helpers
# ----------------------------------------------------------------------

def raw_listing(names, points):
    """ASCII raw text of ngspice with a time column, for the self-test."""
    kinds = ["current" if name.startswith("i(") else "voltage" for name in names]
    lines = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\t{kind}"
              for index, (name, kind) in enumerate(zip(names, kinds), start=1)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{index * 1e-12:.15e}")
        lines += [f"\t{value}" for value in values]
        lines.append("")
    return "\n".join(lines) + "\n"


def self_test():
    test = sim.SelfTest()
    check, raises = test.check, test.expect_error

    times = [index * 1e-12 for index in range(101)]
    ramp = [0.7 * time / 100e-12 for time in times]
    fall = [0.7 - value for value in ramp]
    check("rising crossing of a ramp", abs(sim.crossings(times, ramp, 0.35, True)[0] - 50e-12) < 1e-15)
    check("a ramp has no falling crossing", sim.crossings(times, ramp, 0.35, False) == [])
    check("falling crossing of a falling ramp", abs(sim.crossings(times, fall, 0.175, False)[0] - 75e-12) < 1e-15)
    check("interpolated value", abs(value_at(times, ramp, 20.5e-12) - 0.1435) < 1e-9)
    raises("value outside the record", lambda: value_at(times, ramp, 200e-12))
    raises("unequal columns", lambda: sim.crossings(times, ramp[:-1], 0.35, True))

    check("level one", logic_level(0.69, 0.7) == 1)
    check("level zero", logic_level(0.01, 0.7) == 0)
    raises("level halfway", lambda: logic_level(0.35, 0.7))

    steps = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    check("trip between 0 and 1 mV", abs(trip_point(steps, [0, 0, 0, 1, 1]) - 0.5e-3) < 1e-12)
    check("trip moves with the data", abs(trip_point(steps, [0, 1, 1, 1, 1]) + 1.5e-3) < 1e-12)
    raises("non-monotonic decisions", lambda: trip_point(steps, [0, 1, 0, 1, 1]))
    raises("no crossing", lambda: trip_point(steps, [0, 0, 0, 0, 0]))
    raises("missing decisions", lambda: trip_point(steps, [0, 1]))

    ladder = [0.49 + 0.00278 * code for code in range(CODES)]
    low, high, step, reversals = dac_figures(ladder)
    check("dac range", abs(low - 0.49) < 1e-12 and abs(high - (0.49 + 63 * 0.00278)) < 1e-12)
    check("dac step", abs(step - 0.00278) < 1e-9 and reversals == 0)
    swapped = ladder[:]
    swapped[10], swapped[11] = swapped[11], swapped[10]
    check("dac reversal found", dac_figures(swapped)[3] == 1)
    check("dac largest step after a swap", abs(dac_figures(swapped)[2] - 2 * 0.00278) < 1e-9)
    raises("dac short sweep", lambda: dac_figures(ladder[:63]))

    clock = [0.0] * 2001
    clock_times = [index * 1e-12 for index in range(2001)]
    for start in (300, 800, 1300):
        for index in range(start, start + 250):
            clock[index] = 0.7
    edges = decision_edges(clock_times, clock, 0.7, 290e-12, 3, 500e-12, 60e-12)
    check("three clock edges", len(edges) == 3 and abs(edges[1] - 799.5e-12) < 1e-15)
    raises("clock edge late", lambda: decision_edges(clock_times, clock, 0.7, 200e-12, 3, 500e-12, 60e-12))
    raises("clock edge missing", lambda: decision_edges(clock_times, clock, 0.7, 290e-12, 4, 500e-12, 60e-12))

    # DAC presets and levels
    settings = dac_settings(0.7, 40)
    check("slot 7 is preset to tap 47", "v(vref7)=0.620556" in settings)
    check("slot 1 takes tap 41 at the first stage", "v(xload1.xdac.node1_20)=0.603889" in settings)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "levels.txt")
        listing = [f"v(vref{slot}) = {0.6 + 0.001 * slot:.10e}" for slot in range(DAC_GROUP)]
        with open(path, "w") as handle:
            handle.write("\n".join(listing) + "\n\n")
        levels = read_levels(path, 16)
        check("levels land on their codes", abs(levels[16] - 0.6) < 1e-12
              and abs(levels[23] - 0.607) < 1e-12)
        with open(path, "w") as handle:
            handle.write("\n".join(listing[:-1]) + "\n")
        raises("missing code", lambda: read_levels(path, 16))
        with open(path, "w") as handle:
            handle.write("\n".join(listing + ["v(vref7) = nan"]) + "\n")
        raises("garbled level", lambda: read_levels(path, 16))
        raises("missing listing", lambda: read_levels(os.path.join(folder, "none.txt"), 16))

    # Start state from a raw listing
    names = ["v(pad)", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(q0)", "v(qn0)", "v(rx0)",
             "v(xdac.tap0)", "v(n.xslicer0.ninp#di)", "i(vdd)"]
    first = [0.59, 0.01, 0.0, 0.0, 0.0, 0.0, 0.7, 0.0, 0.3, 0.2, -1e-4]
    last = [0.588, 2e-6, 1e-6, 0.0, 0.0, 1e-7, 0.69999, 1e-8, 0.4899, 0.25, -1.2e-4]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "start.raw")

        def write(listing):
            with open(path, "w") as handle:
                handle.write(listing)

        good = raw_listing(names, [first, last])
        write(good)
        state = read_raw(path)
        check("raw listing gives the last point", abs(state["pad"] - 0.588) < 1e-12
              and abs(state["xdac.tap0"] - 0.4899) < 1e-12 and state["qn0"] == 0.69999)
        check("internal nodes and currents are left out",
              not any("#" in name or name.startswith("i(") for name in state))
        write(good.replace("No. Points: 2", "No. Points: 3"))
        raises("raw listing with a point missing", lambda: read_raw(path))
        write(raw_listing(names, [first, last[:5] + ["nan"] + last[6:]]))
        raises("raw listing with nan", lambda: read_raw(path))
        write(raw_listing(names[1:], [first[1:], last[1:]]))
        raises("raw listing without pad", lambda: read_raw(path))
        write(good.replace("Flags: real", "Flags: complex"))
        raises("complex raw listing", lambda: read_raw(path))
        write(good.replace("\tv(ph1)\tvoltage", "\tv(ph1)"))
        raises("garbled list of variables", lambda: read_raw(path))
        raises("missing raw listing", lambda: read_raw(os.path.join(folder, "none.raw")))

    levels = start_levels(state, 0.7, 0.5789)
    check("vref starts at the DAC run's level", "v(vref)=0.5789" in levels)
    check("DAC taps start on the ladder", "v(xdac.tap0)=0.49" in levels and "v(xdac.tap32)=0.578889" in levels)
    check("other nodes start from the start run", "v(qn0)=0.69999" in levels)
    raises("a clock high at the start fails", lambda: start_levels(dict(state, ph2=0.4), 0.7, 0.5789))

    # Exit status on capture errors and DAC reversals
    capture = {"errors": 0, "bits": BITS, "delay": 40e-12, "overdrive": 1.6e-3,
               "kickback": 0.4e-3}
    trips = {"plain": 0.3e-3, "shifted": 10.0e-3}
    printed, warned = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(warned):
        clean = sim.report(figures_of(ladder, capture, trips), failures)
        errors = sim.report(figures_of(ladder, dict(capture, errors=3), trips), failures)
        reversed_ = sim.report(figures_of(swapped, capture, trips), failures)
    check("a clean block exits 0", clean == 0)
    check("capture errors exit 1", errors == 1)
    check("a DAC reversal exits 1", reversed_ == 1)
    check("figures are printed with capture errors",
          "capture_errors = 3" in printed.getvalue() and "slicer_delay_ps = 40" in printed.getvalue())
    check("the failure gives the error count", f"3 of {BITS}" in warned.getvalue())

    return test.report()


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def bench(corner):
    levels = run_dac(corner)
    vref = levels[CODE_MID]
    capture = run_capture(corner, vref)
    trips = run_offset(corner, vref)
    if capture["overdrive"] < 0.5 * OVERDRIVE:
        raise BenchError(f"the data reached the slicers {capture['overdrive'] * 1e3:.2f} mV beyond "
                         f"vref, not {OVERDRIVE * 1e3:.0f} mV")
    return figures_of(levels, capture, trips)


def figures_of(levels, capture, trips):
    low, high, step, reversals = dac_figures(levels)
    return {"capture_errors": capture["errors"],
            "capture_bits": capture["bits"],
            "slicer_delay_ps": capture["delay"] * 1e12,
            "capture_overdrive_mv": capture["overdrive"] * 1e3,
            "vref_kickback_mv": capture["kickback"] * 1e3,
            "slicer_trip_mv": trips["plain"] * 1e3,
            "vos_shift_mv": (trips["shifted"] - trips["plain"]) * 1e3,
            "vref_min_mv": low * 1e3,
            "vref_max_mv": high * 1e3,
            "vref_step_max_mv": step * 1e3,
            "vref_reversals": reversals}


def failures(figures):
    problems = []
    if figures["capture_errors"]:
        problems.append(f"{figures['capture_errors']} of {figures['capture_bits']} bits "
                        "captured in error")
    if figures["vref_reversals"]:
        problems.append(f"the Vref DAC falls {figures['vref_reversals']} times with rising code")
    return problems


if __name__ == "__main__":
    sys.exit(sim.main(bench, self_test, failures))
