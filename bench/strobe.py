#!/usr/bin/env python3
# ======================================================================
# strobe.py : strobe delay line, receiver and divider bench
# ======================================================================

import concurrent.futures
import copy
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sim

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

DELAY        = sim.deck_params("strobe_delay.sp")
RECEIVER     = sim.deck_params("strobe_receiver.sp")

UI           = DELAY["ui"]
LAUNCH       = DELAY["launch"]
CODES        = 128
PULSE        = 1                # the second pulse, after one whole 1010 period
SLACK        = 10e-12
FIRST_STOP   = 1.2e-9
WORKERS      = 3                # delay sweep ranges side by side

CLOCK        = 1 / RECEIVER["strobe_hz"]
RX_STOP      = RECEIVER["stop"]
RX_WINDOW    = 1.5e-9
IDLE_CASES   = ("pos", "neg")
IDLE_START   = 1.0e-9
IDLE_BAND    = 0.3              # a still output must stay this share of VDD from VDD/2

LATCH_STEP   = 1e-3             # gate level step, 1 to 16 mV at the latch input
LATCH_HOLD   = 0.5e-9
LATCH_EDGE   = 10e-12
LATCH_LEAD   = 20               # periods at the first level, for the start from zero
LATCH_LIMITS = (5e-12, 2e-12, 1e-12)
LATCH_BAND   = 0.4              # a settled output must stay this share of VDD from VDD/2


class MeasureError(sim.SimError):
    pass


# ----------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------

def nth_after(times, start, number):
    later = [time for time in times if time > start]
    if len(later) <= number:
        raise MeasureError(f"fewer than {number + 1} crossings after {start * 1e12:.1f} ps")
    return later[number]


def pulse_delays(time, source, line, level, start, number):
    """Rising and falling delay of pulse number (0 first) after start.

    The line is a pipeline, so the n-th output edge belongs to the n-th
    input edge even when several pulses are inside the line at once.
    """
    rises_in = sim.crossings(time, source, level, True)
    falls_in = sim.crossings(time, source, level, False)
    first = nth_after(rises_in, start, 0)
    rise_in = nth_after(rises_in, start, number)
    fall_in = nth_after(falls_in, first, number)
    rise_out = nth_after(sim.crossings(time, line, level, True), first, number)
    fall_out = nth_after(sim.crossings(time, line, level, False), first, number)
    if not rise_in < fall_in or not rise_out < fall_out:
        raise MeasureError("pulse edges out of order")
    return rise_out - rise_in, fall_out - fall_in


def delay_figures(delays):
    """Reversals, largest and smallest step, range and code 0, in seconds."""
    if len(delays) < 2:
        raise MeasureError("a delay table needs two codes at least")
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    return {"delay_reversals": sum(1 for step in steps if step <= 0),
            "delay_step": max(steps),
            "delay_step_min": min(steps),
            "delay_range": delays[-1] - delays[0],
            "delay_code0": delays[0]}


def duty_error(time, values, level, period, start):
    """Largest distance of a high time from half the period."""
    rises = [moment for moment in sim.crossings(time, values, level, True) if moment >= start]
    falls = sim.crossings(time, values, level, False)
    highs = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            highs.append(later[0] - rise)
    if len(highs) < 2:
        raise MeasureError("fewer than two whole high times in the window")
    if any(abs(high - period / 2) > period / 4 for high in highs):
        raise MeasureError("a high time is off by more than a quarter period")
    return max(abs(high - period / 2) for high in highs)


def phase_error(time, phases, level, start, spacing):
    """Largest distance of a rise of ph_k+1 from one spacing after ph_k."""
    events = []
    for index, values in enumerate(phases):
        events += [(moment, index) for moment in sim.crossings(time, values, level, True)
                   if moment >= start]
    events.sort()
    if len(events) < len(phases) + 1:
        raise MeasureError("fewer than one whole turn of phase edges in the window")
    worst = 0.0
    for (earlier, first), (later, second) in zip(events, events[1:]):
        if second != (first + 1) % len(phases):
            raise MeasureError(f"ph{second} rose after ph{first}, out of order")
        worst = max(worst, abs(later - earlier - spacing))
    return worst


# ----------------------------------------------------------------------
# Delay line sweep
# ----------------------------------------------------------------------

def measure_code(corner, code, stop):
    sim.run_deck(corner, f"dly_code{code:03d}", "strobe_delay.sp", {"code": code, "stop": stop},
                 outputs=["strobe_delay.txt"])
    columns = sim.read_wave(corner.path("strobe_delay.txt"))
    return pulse_delays(columns["time"], columns["v(in)"], columns["v(out)"], corner.vdd / 2,
                        LAUNCH, PULSE)


def delay_chain(corner, codes):
    """(code, rising delay, falling delay) for each code, in seconds."""
    rows = []
    stop = FIRST_STOP
    for code in codes:
        try:
            rise, fall = measure_code(corner, code, stop)
        except MeasureError:
            # The stop time follows the last code; one longer run decides.
            rise, fall = measure_code(corner, code, stop + FIRST_STOP)
        rows.append((code, rise, fall))
        stop = LAUNCH + (2 * PULSE + 1) * UI + max(rise, fall) + SLACK + 20e-12
    return rows


def split_codes(codes, workers):
    """Contiguous ranges of codes, in order, one a worker."""
    codes = list(codes)
    if not codes or workers < 1:
        raise MeasureError("no codes or no worker for the delay sweep")
    size = -(-len(codes) // workers)
    return [codes[first:first + size] for first in range(0, len(codes), size)]


# Each range runs its own stop-time chain in its own folder, so no two
# ngspice runs share a param, log or waveform file. The first code of a
# range starts from FIRST_STOP, as code 0 does.
def delay_rows(corner, codes=range(CODES), workers=None):
    ranges = split_codes(codes, workers or sim.workers(WORKERS))

    def chain(index, part):
        folder = copy.copy(corner)
        folder.dir = corner.path(f"dly_part{index}")
        os.makedirs(folder.dir, exist_ok=True)
        return delay_chain(folder, part)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(ranges)) as pool:
        parts = [pool.submit(chain, index, part) for index, part in enumerate(ranges)]
        return [row for part in parts for row in part.result()]


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("code rise_ps fall_ps mean_ps\n")
        for code, rise, fall in rows:
            handle.write(f"{code} {rise * 1e12:.3f} {fall * 1e12:.3f} "
                         f"{(rise + fall) / 2 * 1e12:.3f}\n")


# ----------------------------------------------------------------------
# Receiver, divider and phase tree
# ----------------------------------------------------------------------

# The byte's slicers are clocked from the phase tree's leaf (sck0 to
# sck3), so the phase spacing is taken there. The divider's own spacing
# and the receiver's duty cycle are kept beside it.
def receiver_errors(columns, level, start):
    """Duty-cycle and phase-spacing errors of the receiver, divider and leaf."""
    names = ["time", "v(ck)", "v(ckb)"] + [f"v({node}{phase})" for node in ("ph", "sck")
                                            for phase in range(4)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError("receiver waveform has no column " + ", ".join(missing))
    time = columns["time"]
    divider = [columns[f"v(ph{phase})"] for phase in range(4)]
    leaf = [columns[f"v(sck{phase})"] for phase in range(4)]
    return {"rx_duty_error": max(duty_error(time, columns[name], level, CLOCK, start)
                                 for name in ("v(ck)", "v(ckb)")),
            "divider_phase_error": phase_error(time, divider, level, start, UI),
            "phase_error": phase_error(time, leaf, level, start, UI),
            "leaf_duty_error": max(duty_error(time, values, level, 2 * CLOCK, start)
                                   for values in leaf)}


def receiver_figures(corner):
    sim.run_deck(corner, "rx_div2", "strobe_receiver.sp", {}, outputs=["strobe_receiver.txt"])
    columns = sim.read_wave(corner.path("strobe_receiver.txt"))
    return receiver_errors(columns, corner.vdd / 2, RX_STOP - RX_WINDOW)


# ----------------------------------------------------------------------
# Idle strobe
# ----------------------------------------------------------------------

def idle_outputs(suffix):
    return [f"v(ck{suffix})", f"v(ckb{suffix})"] + [f"v(ph{phase}{suffix})" for phase in range(4)]


def edge_count(time, values, level, start, band):
    """Crossings of level after start, either way.

    An output with no crossing must also stay band away from the level,
    because one resting near VDD/2 is undefined and crosses nothing.
    """
    count = len([moment for moment in sim.crossings(time, values, level, True)
                 + sim.crossings(time, values, level, False) if moment > start])
    if count == 0:
        still = [value for moment, value in zip(time, values) if moment > start]
        if not still:
            raise MeasureError("no samples after the start of the count")
        if min(abs(value - level) for value in still) < band:
            raise MeasureError(f"output rests at {still[-1]:.3f} V, between the logic levels")
    return count


def idle_edges(columns, cases, level, start, band):
    """Output and phase edges of the worst case."""
    if "time" not in columns:
        raise MeasureError("idle waveform has no time column")
    worst = 0
    for suffix in cases:
        total = 0
        for name in idle_outputs("_" + suffix):
            if name not in columns:
                raise MeasureError(f"idle waveform has no column {name}")
            total += edge_count(columns["time"], columns[name], level, start, band)
        worst = max(worst, total)
    return worst


def idle_figures(corner):
    sim.run_deck(corner, "rx_idle", "strobe_idle.sp", {}, outputs=["strobe_idle.txt"])
    columns = sim.read_wave(corner.path("strobe_idle.txt"))
    return {"rx_idle_edges": idle_edges(columns, IDLE_CASES, corner.vdd / 2,
                                        IDLE_START, IDLE_BAND * corner.vdd)}


# ----------------------------------------------------------------------
# Receiver latch
# ----------------------------------------------------------------------
# The latch input is given as v(yn) - v(yp), which is zero at idle. The
# gate staircase runs from vdd to 0 and back, so the inverter takes the
# latch input up first and then down.

def staircase(vdd, step, hold, edge, lead):
    """Gate levels and their PWL points. Level k is held for one period up
    to (lead + k + 1) periods, and level 0 for lead periods more."""
    count = int(round(vdd / step))
    levels = [vdd * (count - index) / count for index in range(count + 1)]
    levels += levels[-2::-1]
    period = hold + edge
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        moment = (lead + index) * period
        points += [(moment, levels[index - 1]), (moment + edge, levels[index])]
    return levels, points


def pwl_lines(name, nodes, points, per_line=6):
    pairs = [f"{time:.6g} {value:.6g}" for time, value in points]
    lines = [f"{name} {nodes} PWL("]
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[first:first + per_line]))
    lines.append("+ )")
    return lines


def latch_samples(columns, period, count, lead):
    """(latch input, output) at the end of each level of the staircase."""
    for name in ("time", "v(xrx.yn)", "v(xrx.yp)", "v(ck)"):
        if name not in columns:
            raise MeasureError(f"latch waveform has no column {name}")
    samples = {}
    for row, moment in enumerate(columns["time"]):
        index = round(moment / period) - lead - 1
        if index < 0:
            continue
        if abs(moment - (lead + index + 1) * period) > 1e-3 * period or index in samples:
            raise MeasureError(f"latch sample at {moment:.6g} s is off the level grid")
        samples[index] = (columns["v(xrx.yn)"][row] - columns["v(xrx.yp)"][row],
                          columns["v(ck)"][row])
    if sorted(samples) != list(range(count)):
        raise MeasureError(f"{len(samples)} latch samples for {count} levels")
    return [samples[index] for index in range(count)]


def latch_trip(samples, level, band):
    """Way the latch input moves (+1 or -1) and the input where the output flips."""
    if len(samples) < 2:
        raise MeasureError("a latch sweep needs two levels at least")
    inputs = [value for value, _ in samples]
    outputs = [value for _, value in samples]
    if inputs[-1] == inputs[0]:
        raise MeasureError("the latch input does not move")
    direction = 1 if inputs[-1] > inputs[0] else -1
    for end in (outputs[0], outputs[-1]):
        if abs(end - level) < band:
            raise MeasureError(f"latch output at {end:.3f} V is between the logic levels")
    flips = [index for index in range(1, len(samples))
             if (outputs[index - 1] - level) * (outputs[index] - level) <= 0]
    if len(flips) != 1:
        raise MeasureError(f"the latch output crosses {level:.3f} V {len(flips)} times in one sweep")
    index = flips[0]
    share = (level - outputs[index - 1]) / (outputs[index] - outputs[index - 1])
    return direction, inputs[index - 1] + share * (inputs[index] - inputs[index - 1])


def latch_hysteresis(first, second, level, band):
    """Trip points of an up and a down sweep given in either order, in volts."""
    trips = {}
    for samples in (first, second):
        direction, trip = latch_trip(samples, level, band)
        if direction in trips:
            raise MeasureError("both latch sweeps move the input the same way")
        trips[direction] = trip
    up, down = trips[1], trips[-1]
    return {"rx_latch_trip_up": up, "rx_latch_trip_down": down,
            "rx_latch_hysteresis": up - down, "rx_latch_hold": min(up, -down)}


# The kit's BSIM-CMG can return NaN when the latch starts to flip inside
# a long time step, and every shorter step after that fails as well, so
# the run is repeated at the next smaller step limit.
def latch_figures(corner):
    levels, points = staircase(corner.vdd, LATCH_STEP, LATCH_HOLD, LATCH_EDGE, LATCH_LEAD)
    period = LATCH_HOLD + LATCH_EDGE
    params = {"period": period, "stop": (LATCH_LEAD + len(levels)) * period}
    source = pwl_lines("Vsweep", "sweep 0", points)
    for limit in LATCH_LIMITS:
        try:
            sim.run_deck(corner, "rx_latch", "strobe_latch.sp", dict(params, max_step=limit),
                         source, outputs=["strobe_latch.txt"])
            break
        except sim.SimError:
            with open(corner.path("rx_latch.log")) as handle:
                stopped = "timestep too small" in handle.read().lower()
            if not stopped or limit == LATCH_LIMITS[-1]:
                raise
    samples = latch_samples(sim.read_wave(corner.path("strobe_latch.txt")), period, len(levels),
                            LATCH_LEAD)
    turn = levels.index(0.0) + 1
    return latch_hysteresis(samples[:turn], samples[turn - 1:], corner.vdd / 2,
                            LATCH_BAND * corner.vdd)


# ----------------------------------------------------------------------
# Self-test of the arithmetic
# ----------------------------------------------------------------------

def self_test():
    test = sim.SelfTest()
    check, expect_error = test.check, test.expect_error

    step = 1e-12
    time = [index * step for index in range(2001)]

    def pulse(rise, fall):
        return [1.0 if rise <= moment < fall else 0.0 for moment in time]

    source = pulse(100e-12, 225e-12)
    line = pulse(400e-12, 540e-12)
    rise, fall = pulse_delays(time, source, line, 0.5, 0, 0)
    check("pulse delays", abs(rise - 300e-12) < 2e-12 and abs(fall - 315e-12) < 2e-12)
    rise, fall = pulse_delays(time, source, pulse(400e-12, 510e-12), 0.5, 0, 0)
    check("pulse delays, edges apart", abs(rise - 300e-12) < 2e-12 and abs(fall - 285e-12) < 2e-12)
    glitch = [1.0 if moment < 5e-12 else value for moment, value in zip(time, source)]
    rise, fall = pulse_delays(time, glitch, line, 0.5, 50e-12, 0)
    check("start-up glitch skipped", abs(rise - 300e-12) < 2e-12)

    def train(first, width, count):
        return [1.0 if any(first + 250e-12 * k <= moment < first + 250e-12 * k + width
                           for k in range(count)) else 0.0 for moment in time]

    # Three pulses in flight: the second output pulse belongs to the second input.
    rise, fall = pulse_delays(time, train(100e-12, 125e-12, 3), train(700e-12, 131e-12, 3),
                              0.5, 0, 1)
    check("second pulse", abs(rise - 600e-12) < 2e-12 and abs(fall - 606e-12) < 2e-12)
    rise, fall = pulse_delays(time, train(100e-12, 125e-12, 3), train(700e-12, 119e-12, 3),
                              0.5, 0, 1)
    check("second pulse, short", abs(rise - 600e-12) < 2e-12 and abs(fall - 594e-12) < 2e-12)
    swallowed = train(700e-12, 131e-12, 1)
    expect_error("second pulse swallowed",
                 lambda: pulse_delays(time, train(100e-12, 125e-12, 3), swallowed, 0.5, 0, 1))
    expect_error("swallowed pulse",
                 lambda: pulse_delays(time, source, [0.0] * len(time), 0.5, 0, 0))
    expect_error("short waveform",
                 lambda: pulse_delays(time[:1], source[:1], line[:1], 0.5, 0, 0))
    expect_error("unequal columns", lambda: sim.crossings(time, source[:-1], 0.5, True))

    ramp = [0.0, 1.0]
    check("interpolation", abs(sim.crossings([0.0, 10e-12], ramp, 0.25, True)[0] - 2.5e-12) < 1e-18)
    check("falling only", sim.crossings([0.0, 10e-12], ramp, 0.25, False) == [])

    figures = delay_figures([10e-12, 12e-12, 16e-12, 17e-12])
    check("steps", abs(figures["delay_step"] - 4e-12) < 1e-18
          and abs(figures["delay_step_min"] - 1e-12) < 1e-18)
    check("range", abs(figures["delay_range"] - 7e-12) < 1e-18)
    check("code 0", figures["delay_code0"] == 10e-12)
    check("no reversal", figures["delay_reversals"] == 0)
    check("reversal", delay_figures([10e-12, 12e-12, 11e-12, 15e-12])["delay_reversals"] == 1)
    check("flat step", delay_figures([10e-12, 12e-12, 12e-12])["delay_reversals"] == 1)
    check("largest step, other order",
          abs(delay_figures([10e-12, 14e-12, 15e-12, 17e-12])["delay_step"] - 4e-12) < 1e-18)
    check("falling table", delay_figures([20e-12, 10e-12])["delay_range"] < 0)
    expect_error("one code", lambda: delay_figures([10e-12]))

    # Code ranges
    ranges = split_codes(range(128), 3)
    check("ranges of 128 codes", [len(part) for part in ranges] == [43, 43, 42])
    check("ranges in order", [code for part in ranges for code in part] == list(range(128)))
    check("one worker", split_codes(range(5), 1) == [[0, 1, 2, 3, 4]])
    check("more workers than codes", split_codes([7, 8], 3) == [[7], [8]])
    expect_error("no codes", lambda: split_codes([], 3))
    expect_error("no worker", lambda: split_codes(range(4), 0))

    period = 250e-12
    clock = [1.0 if (moment % period) < 130e-12 else 0.0 for moment in time]
    check("duty", abs(duty_error(time, clock, 0.5, period, 0) - 5e-12) < 2e-12)
    clock = [1.0 if (moment % period) < 118e-12 else 0.0 for moment in time]
    check("duty, short high", abs(duty_error(time, clock, 0.5, period, 0) - 7e-12) < 2e-12)
    expect_error("no clock", lambda: duty_error(time, [0.0] * len(time), 0.5, period, 0))

    def phase(offset):
        return [1.0 if ((moment - offset) % 500e-12) < 250e-12 else 0.0 for moment in time]

    ideal = [phase(offset) for offset in (10e-12, 135e-12, 260e-12, 385e-12)]
    check("phases", phase_error(time, ideal, 0.5, 0, UI) < 2e-12)
    skewed = [phase(offset) for offset in (10e-12, 141e-12, 260e-12, 385e-12)]
    check("phase late", abs(phase_error(time, skewed, 0.5, 0, UI) - 6e-12) < 2e-12)
    skewed = [phase(offset) for offset in (10e-12, 135e-12, 252e-12, 385e-12)]
    check("phase early", abs(phase_error(time, skewed, 0.5, 0, UI) - 8e-12) < 2e-12)
    skewed = [phase(offset) for offset in (10e-12, 135e-12, 250e-12, 379e-12)]
    check("phase gap short", abs(phase_error(time, skewed, 0.5, 0, UI) - 10e-12) < 2e-12)
    swapped = [ideal[0], ideal[3], ideal[2], ideal[1]]
    expect_error("phases out of order", lambda: phase_error(time, swapped, 0.5, 0, UI))
    expect_error("dead phase", lambda: phase_error(time, ideal[:3] + [[0.0] * len(time)],
                                                   0.5, 0, UI))

    # Receiver, divider and leaf
    def square(offset, high, length):
        return [1.0 if ((moment - offset) % length) < high else 0.0 for moment in time]

    even = [square(offset, 250e-12, 500e-12) for offset in (10e-12, 135e-12, 260e-12, 385e-12)]
    late = [square(offset, width, 500e-12) for offset, width in
            ((70e-12, 250e-12), (201e-12, 250e-12), (320e-12, 243e-12), (445e-12, 250e-12))]

    def receiver(high, low, divider, leaf):
        columns = {"time": time, "v(ck)": square(0, high, period),
                   "v(ckb)": square(high, low, period)}
        columns.update({f"v(ph{index})": values for index, values in enumerate(divider)})
        columns.update({f"v(sck{index})": values for index, values in enumerate(leaf)})
        return columns

    errors = receiver_errors(receiver(128e-12, 119e-12, even, late), 0.5, 0)
    check("receiver duty", abs(errors["rx_duty_error"] - 6e-12) < 2e-12)
    check("leaf spacing", abs(errors["phase_error"] - 6e-12) < 2e-12)
    check("divider spacing", errors["divider_phase_error"] < 2e-12)
    check("leaf duty", abs(errors["leaf_duty_error"] - 7e-12) < 2e-12)
    errors = receiver_errors(receiver(119e-12, 128e-12, late, even), 0.5, 0)
    check("receiver duty, ckb long", abs(errors["rx_duty_error"] - 6e-12) < 2e-12)
    check("leaf spacing, divider skewed", errors["phase_error"] < 2e-12)
    check("divider spacing, divider skewed",
          abs(errors["divider_phase_error"] - 6e-12) < 2e-12)
    check("leaf duty, divider skewed", errors["leaf_duty_error"] < 2e-12)
    columns = receiver(128e-12, 119e-12, even, late)
    del columns["v(sck2)"]
    expect_error("receiver, no leaf column", lambda: receiver_errors(columns, 0.5, 0))
    columns = receiver(128e-12, 119e-12, even, late)
    columns["v(sck3)"] = columns["v(sck3)"][:-9]
    expect_error("receiver, garbled leaf", lambda: receiver_errors(columns, 0.5, 0))
    columns = receiver(128e-12, 119e-12, even, even[:3] + [[0.0] * len(time)])
    expect_error("receiver, dead leaf", lambda: receiver_errors(columns, 0.5, 0))

    # Idle edge count
    square = [1.0 if (moment % period) < 125e-12 else 0.0 for moment in time]
    check("idle edges of a clock", edge_count(time, square, 0.5, 1e-9, 0.3) == 8)
    check("idle, still high", edge_count(time, [0.9] * len(time), 0.5, 1e-9, 0.3) == 0)
    check("idle, still low", edge_count(time, [0.05] * len(time), 0.5, 1e-9, 0.3) == 0)
    check("idle, one late edge", edge_count(time, pulse(1.5e-9, 3e-9), 0.5, 1e-9, 0.3) == 1)
    check("idle, edges before the start", edge_count(time, pulse(0.2e-9, 0.6e-9), 0.5, 1e-9, 0.3) == 0)
    expect_error("idle, resting mid-rail", lambda: edge_count(time, [0.55] * len(time), 0.5, 1e-9, 0.3))
    expect_error("idle, no samples", lambda: edge_count(time, square, 0.5, 3e-9, 0.3))
    expect_error("idle, garbled", lambda: edge_count(time, square[:-7], 0.5, 1e-9, 0.3))

    quiet = {name: [0.0] * len(time) for name in idle_outputs("_a")}
    noisy = {name: list(square) for name in idle_outputs("_b")}
    both = dict(quiet, time=time, **noisy)
    check("worst case last", idle_edges(both, ["a", "b"], 0.5, 1e-9, 0.3) == 48)
    check("worst case first", idle_edges(both, ["b", "a"], 0.5, 1e-9, 0.3) == 48)
    check("quiet case", idle_edges(both, ["a"], 0.5, 1e-9, 0.3) == 0)
    expect_error("idle, missing column", lambda: idle_edges(dict(both), ["a", "c"], 0.5, 1e-9, 0.3))
    expect_error("idle, no time", lambda: idle_edges(quiet, ["a"], 0.5, 1e-9, 0.3))

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "wave.txt")
        expect_error("missing waveform", lambda: sim.read_wave(path))
        with open(path, "w") as handle:
            handle.write("time v(ck_a)\n0 0.7\n1e-12 0.7\n")
        check("readable waveform", sim.read_wave(path)["v(ck_a)"] == [0.7, 0.7])
        with open(path, "w") as handle:
            handle.write("time v(ck_a)\n0 0.7\n1e-12 nan?\n")
        expect_error("garbled waveform", lambda: sim.read_wave(path))
        with open(path, "w") as handle:
            handle.write("time v(ck_a)\n0 0.7\n1e-12\n")
        expect_error("short row", lambda: sim.read_wave(path))

    # Latch sweeps with trips at +177.5 and -273.5 mV on a 1 mV grid
    def sweep(first, last, trip, start_high):
        step = 1e-3 if last > first else -1e-3
        inputs = [first + index * step for index in range(round((last - first) / step) + 1)]
        passed = [value > trip if step > 0 else value < trip for value in inputs]
        return [(value, 0.7 if flipped != start_high else 0.0)
                for value, flipped in zip(inputs, passed)]

    up = sweep(-0.35, 0.30, 0.1775, False)
    down = sweep(0.30, -0.35, -0.2735, True)
    figures = latch_hysteresis(up, down, 0.35, 0.28)
    check("latch trip up", abs(figures["rx_latch_trip_up"] - 0.1775) < 1e-6)
    check("latch trip down", abs(figures["rx_latch_trip_down"] + 0.2735) < 1e-6)
    check("latch hysteresis", abs(figures["rx_latch_hysteresis"] - 0.451) < 1e-6)
    check("latch hold", abs(figures["rx_latch_hold"] - 0.1775) < 1e-6)
    check("latch, down sweep first", latch_hysteresis(down, up, 0.35, 0.28) == figures)
    inverted = [(value, 0.7 - output) for value, output in up]
    check("latch, inverted output",
          abs(latch_hysteresis(inverted, down, 0.35, 0.28)["rx_latch_trip_up"] - 0.1775) < 1e-6)
    narrow = latch_hysteresis(sweep(-0.35, 0.30, 0.0205, False), sweep(0.30, -0.35, -0.0305, True),
                              0.35, 0.28)
    check("latch hold on the narrow side",
          abs(narrow["rx_latch_hold"] - 0.0205) < 1e-6
          and abs(narrow["rx_latch_hysteresis"] - 0.051) < 1e-6)
    narrow = latch_hysteresis(sweep(-0.35, 0.30, 0.0305, False), sweep(0.30, -0.35, -0.0205, True),
                              0.35, 0.28)
    check("latch hold on the narrow side, other way", abs(narrow["rx_latch_hold"] - 0.0205) < 1e-6)
    partial = up[:]
    partial[528] = (partial[528][0], 0.525)
    check("latch trip interpolated",
          abs(latch_trip(partial, 0.35, 0.28)[1] - 0.17766667) < 1e-6)
    expect_error("latch, never flips", lambda: latch_hysteresis(
        [(value, 0.0) for value, _ in up], down, 0.35, 0.28))
    expect_error("latch, same way twice", lambda: latch_hysteresis(up, up, 0.35, 0.28))
    bounce = up[:]
    bounce[600] = (bounce[600][0], 0.0)
    expect_error("latch, two flips", lambda: latch_trip(bounce, 0.35, 0.28))
    resting = up[:-1] + [(up[-1][0], 0.4)]
    expect_error("latch, output between levels", lambda: latch_trip(resting, 0.35, 0.28))
    expect_error("latch, one level", lambda: latch_trip(up[:1], 0.35, 0.28))

    levels, points = staircase(0.7, 0.1, 0.5e-9, 10e-12, 3)
    check("staircase levels", len(levels) == 15 and levels[0] == 0.7 and levels[7] == 0.0
          and abs(levels[8] - 0.1) < 1e-12 and levels[-1] == 0.7)
    check("staircase edges", points[1] == (4 * 0.51e-9, 0.7)
          and abs(points[2][0] - 2.05e-9) < 1e-21 and abs(points[2][1] - 0.6) < 1e-12)
    period = 0.51e-9
    grid = {"time": [index * period for index in range(19)],
            "v(xrx.yn)": [0.1 * index - 0.3 for index in range(19)],
            "v(xrx.yp)": [0.3] * 19, "v(ck)": [0.7] * 19}
    samples = latch_samples(grid, period, 15, 3)
    check("latch samples", len(samples) == 15 and abs(samples[0][0] + 0.2) < 1e-12
          and abs(samples[-1][0] - 1.2) < 1e-12)
    expect_error("latch samples short", lambda: latch_samples(grid, period, 16, 3))
    skewed = dict(grid, time=[moment + 0.2 * period for moment in grid["time"]])
    expect_error("latch samples off the grid", lambda: latch_samples(skewed, period, 15, 3))
    expect_error("latch samples, no yp", lambda: latch_samples(
        {name: column for name, column in grid.items() if name != "v(xrx.yp)"}, period, 15, 3))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "strobe_latch.txt")
        with open(path, "w") as handle:
            handle.write("time v(xrx.yn) v(xrx.yp) v(ck)\n0 0.1 0.3 0.7\n5.1e-10 0.2 0.3\n")
        expect_error("latch, garbled file",
                     lambda: latch_samples(sim.read_wave(path), period, 1, 0))

    return test.report()


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def bench(corner):
    rows = delay_rows(corner)
    write_table(corner.path("dly_table.txt"), rows)
    figures = delay_figures([(rise + fall) / 2 for _, rise, fall in rows])
    figures.update(receiver_figures(corner))
    figures.update(idle_figures(corner))
    figures.update(latch_figures(corner))
    return {"delay_reversals": figures["delay_reversals"],
            "delay_step_ps": figures["delay_step"] * 1e12,
            "delay_range_ps": figures["delay_range"] * 1e12,
            "delay_code0_ps": figures["delay_code0"] * 1e12,
            "delay_step_min_ps": figures["delay_step_min"] * 1e12,
            "phase_error_ps": figures["phase_error"] * 1e12,
            "divider_phase_error_ps": figures["divider_phase_error"] * 1e12,
            "rx_duty_error_ps": figures["rx_duty_error"] * 1e12,
            "leaf_duty_error_ps": figures["leaf_duty_error"] * 1e12,
            "rx_idle_edges": figures["rx_idle_edges"],
            "rx_latch_trip_up_mv": figures["rx_latch_trip_up"] * 1e3,
            "rx_latch_trip_down_mv": figures["rx_latch_trip_down"] * 1e3,
            "rx_latch_hysteresis_mv": figures["rx_latch_hysteresis"] * 1e3,
            "rx_latch_hold_mv": figures["rx_latch_hold"] * 1e3,
            "bench_cpu_s": sim.child_cpu(),
            "bench_wall_s": sim.bench_wall()}


if __name__ == "__main__":
    sys.exit(sim.main(bench, self_test))
