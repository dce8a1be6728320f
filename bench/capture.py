# ======================================================================
# capture.py : slicer capture, trip point and Vref DAC bench
# ======================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import prbs
import sim
from sim import UI

PERIOD        = 4 * UI
START         = 300e-12     # first ph0 edge at the buffer input
BUFFER_DELAY  = 20e-12      # expected BUFx4 delay, centres the data on the decision
DATA_EDGE     = 40e-12
OVERDRIVE     = 2e-3
SOURCE_OHM    = 25.0
PAD_CAP       = 200e-15
CODE_MID      = 32
CODES         = 64
BITS          = 40
VOS_TEST      = 10e-3
RAMP_FROM     = -5e-3
RAMP_TO       = 15e-3
RAMP_STEPS    = 40
TIME_STEP     = 1e-12

# A relaxed current tolerance keeps the extracted kit flip-flop from taking
# 25 Newton iterations a time point at ff -40 C. The slicer currents are
# tens of microamperes, so 100 pA costs no accuracy.
OPTIONS = ".options abstol=1e-10\n"

# Gmin and source stepping both fail on the capture deck at ff -40 C, and
# their warnings void the run, so that deck finds its operating point by a
# 100 ns transient instead, over ten time constants of vref. The smaller
# decks keep the ordinary operating point, which this transient can fail on.
OPERATING_POINT = "optran 0 0 0 50p 100n 0\n"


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
# Deck pieces
# ----------------------------------------------------------------------

def supplies(corner):
    return (f"Vdd  vdd 0 {corner.vdd}\n"
            "Vss  vss 0 0\n")


def code_sources(corner, code):
    lines = []
    for bit in range(6):
        level = corner.vdd if code >> bit & 1 else 0.0
        lines.append(f"Vcode{bit} v{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def clock_phase(corner, phase, net):
    """Ideal pulse into a kit BUFx4, so the clock pin sees a real edge."""
    delay = START + phase * UI
    return (f"Vclk{phase} clock_source{phase} 0 PULSE(0 {corner.vdd} {delay:.6g} 20p 20p "
            f"{PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})\n"
            f"Xclk{phase} vss vdd clock_source{phase} {net} BUFx4_ASAP7_75t_L\n"
            f"C{net} {net} vss {{wire_cap}}\n")


def data_source(name, node, points):
    return (f"V{name} {name}_source 0 PWL({points})\n"
            f"R{name} {name}_source {node} {{{SOURCE_OHM}*res_scale}}\n"
            f"C{name} {node} vss {PAD_CAP:.6g}\n")


def save_block(path, vectors, stop, operating_point=""):
    return (".control\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            + operating_point +
            f"tran {TIME_STEP:.6g} {stop:.6g} 0 {TIME_STEP:.6g}\n"
            f"wrdata {path} {' '.join(f'v({name})' for name in vectors)}\n"
            ".endc\n"
            ".end\n")


# ----------------------------------------------------------------------
# Vref DAC transfer
# ----------------------------------------------------------------------
# The DAC is loaded by four slicer inn gates, as in the lane.

def run_dac(corner):
    deck = sim.preamble(corner, "vref_dac transfer, four slicer loads") + OPTIONS
    deck += supplies(corner) + code_sources(corner, 0)
    deck += "Xdac v0 v1 v2 v3 v4 v5 vref vdd vss vref_dac\n"
    deck += "Vinp inp 0 {0.8*vdd}\nVclk clk 0 0\n"
    for slicer in range(4):
        deck += f"Xslicer{slicer} inp vref clk q{slicer} qb{slicer} vdd vss strongarm\n"
    deck += ".control\nset appendwrite\nset wr_singlescale\nlet code = 0\n"
    deck += f"while code < {CODES}\n"
    for bit in range(6):
        deck += f"  let level = (floor(code / {1 << bit}) % 2) * {corner.vdd}\n"
        deck += f"  alter Vcode{bit} dc = level\n"
    deck += "  op\n  let tap = code\n  wrdata dac.txt tap v(vref)\n  let code = code + 1\nend\n.endc\n.end\n"

    # wrdata appends here, so a table left by an earlier run must go first
    table = corner.path("dac.txt")
    if os.path.exists(table):
        os.remove(table)
    sim.run(corner, "dac", deck)
    levels = {}
    with open(table) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 2:
                raise BenchError(f"dac: short line '{line.strip()}'")
            levels[int(round(float(fields[-2])))] = float(fields[-1])
    if sorted(levels) != list(range(CODES)):
        raise BenchError(f"dac: {len(levels)} codes read, expected {CODES}")
    return [levels[code] for code in range(CODES)]


# ----------------------------------------------------------------------
# Four-slicer capture
# ----------------------------------------------------------------------
# Slicer k decides bit n = 4j + k on its j-th ph_k edge. Its flip-flop is
# clocked by ph_(k+2), two UI after that decision, and the flip-flop output
# is read two UI later again, halfway to its next edge.

def run_capture(corner, vref):
    bits = prbs.prbs7(BITS)
    streams = prbs.lanes(bits)
    if len(set(map(tuple, streams))) != 4:
        raise BenchError("two slicers get the same bits, so the bit order is not checked")
    centre = START + BUFFER_DELAY
    points = prbs.pwl(bits, centre - UI / 2, UI, DATA_EDGE, vref + OVERDRIVE, vref - OVERDRIVE)
    stop = START + (BITS + 6) * UI

    deck = sim.preamble(corner, "slicer capture at 2 mV overdrive") + OPTIONS
    deck += supplies(corner) + code_sources(corner, CODE_MID)
    deck += "Xdac v0 v1 v2 v3 v4 v5 vref vdd vss vref_dac\n"
    deck += data_source("pad", "pad", points)
    for slicer in range(4):
        deck += clock_phase(corner, slicer, f"ph{slicer}")
        deck += f"Xslicer{slicer} pad vref ph{slicer} q{slicer} qb{slicer} vdd vss strongarm\n"
        capture_clock = f"ph{(slicer + 2) % 4}"
        deck += f"Xcapture{slicer} vss vdd {capture_clock} q{slicer} qn{slicer} DFFHQNx1_ASAP7_75t_L\n"
        deck += f"Cqn{slicer} qn{slicer} vss {{wire_cap}}\n"
    vectors = ["pad", "vref"] + [f"{kind}{slicer}" for kind in ("ph", "q", "qn") for slicer in range(4)]
    deck += save_block("capture.txt", vectors, stop, OPERATING_POINT)
    sim.run(corner, "capture", deck)

    wave = sim.read_columns(corner.path("capture.txt"))
    times = wave["time"]
    vdd = corner.vdd
    errors = 0
    overdrive_worst = None
    kickback_worst = 0.0
    delay_worst = None
    for slicer in range(4):
        count = len(range(slicer, BITS, 4))
        edges = decision_edges(times, wave[f"v(ph{slicer})"], vdd, START + slicer * UI,
                               count, PERIOD, 0.5 * UI)
        q_column = wave[f"v(q{slicer})"]
        qn_column = wave[f"v(qn{slicer})"]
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
            captured = 1 - logic_level(value_at(times, qn_column, edge + 4 * UI), vdd)
            if captured != sent:
                errors += 1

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
    return {"errors": errors, "bits": BITS, "delay": delay_worst,
            "overdrive": overdrive_worst, "kickback": kickback_worst}


# ----------------------------------------------------------------------
# Trip point with vos = 0 and vos = 10 mV
# ----------------------------------------------------------------------
# A slow staircase on inp crosses the trip point of two slicers, one with
# each vos. inn sits at the mid-code Vref behind a source resistor.

def run_offset(corner, vref):
    step = (RAMP_TO - RAMP_FROM) / (RAMP_STEPS - 1)
    centre = START + BUFFER_DELAY
    levels = [vref + RAMP_FROM + index * step for index in range(RAMP_STEPS)]
    points = [(0.0, levels[0])]
    for index in range(1, RAMP_STEPS):
        boundary = centre + (index - 0.5) * PERIOD
        points.append((boundary - DATA_EDGE / 2, levels[index - 1]))
        points.append((boundary + DATA_EDGE / 2, levels[index]))
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    stop = START + (RAMP_STEPS + 1) * PERIOD

    deck = sim.preamble(corner, "slicer trip point against vos") + OPTIONS
    deck += supplies(corner)
    deck += f"Vref ref_source 0 {vref:.6g}\nRref ref_source ref {{2000*res_scale}}\nCref ref vss 1p\n"
    deck += clock_phase(corner, 0, "clk")
    for name, vos in (("plain", 0.0), ("shifted", VOS_TEST)):
        deck += data_source(f"in_{name}", f"in_{name}", text)
        deck += f"X{name} in_{name} ref clk q_{name} qb_{name} vdd vss strongarm vos={vos:.6g}\n"
    vectors = ["clk", "ref", "in_plain", "in_shifted", "q_plain", "q_shifted"]
    deck += save_block("offset.txt", vectors, stop)
    sim.run(corner, "offset", deck)

    wave = sim.read_columns(corner.path("offset.txt"))
    times = wave["time"]
    edges = decision_edges(times, wave["v(clk)"], corner.vdd, START, RAMP_STEPS, PERIOD, 0.5 * UI)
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

def self_test():
    failures = []

    def check(name, condition):
        if not condition:
            failures.append(name)

    def raises(name, action):
        try:
            action()
        except sim.SimError:
            return
        failures.append(name)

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

    for name in failures:
        print(f"self-test failed: {name}", file=sys.stderr)
    return 1 if failures else 0


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    if sys.argv[1:] == ["--self-test"]:
        return self_test()
    try:
        corner = sim.Corner()
        levels = run_dac(corner)
        vref = levels[CODE_MID]
        capture = run_capture(corner, vref)
        trips = run_offset(corner, vref)
    except (sim.SimError, BenchError, OSError, ValueError, KeyError) as problem:
        sim.fail(str(problem))

    low, high, step, reversals = dac_figures(levels)
    sim.figure("capture_errors", capture["errors"])
    sim.figure("capture_bits", capture["bits"])
    sim.figure("slicer_delay_ps", capture["delay"] * 1e12)
    sim.figure("capture_overdrive_mv", capture["overdrive"] * 1e3)
    sim.figure("vref_kickback_mv", capture["kickback"] * 1e3)
    sim.figure("slicer_trip_mv", trips["plain"] * 1e3)
    sim.figure("vos_shift_mv", (trips["shifted"] - trips["plain"]) * 1e3)
    sim.figure("vref_min_mv", low * 1e3)
    sim.figure("vref_max_mv", high * 1e3)
    sim.figure("vref_step_max_mv", step * 1e3)
    sim.figure("vref_reversals", reversals)
    if capture["overdrive"] < 0.5 * OVERDRIVE:
        print(f"error: the data reached the slicers {capture['overdrive'] * 1e3:.2f} mV beyond vref, "
              f"not {OVERDRIVE * 1e3:.0f} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
