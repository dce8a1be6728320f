#!/usr/bin/env python3
# ======================================================================
# strobe.py : strobe delay line, receiver and divider bench
# ======================================================================

import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sim

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

UI         = sim.UI
CODES      = 128
CODE_BITS  = 7
EDGE       = 10e-12
LAUNCH     = 60e-12
PULSE      = 1                  # the second pulse, after one whole 1010 period
MAX_STEP   = 2e-12
SLACK      = 80e-12
FIRST_STOP = 2.0e-9

CLOCK      = 2 * UI
COMMON     = 0.575
SWING      = 0.050              # each line, so dqs_t - dqs_c peaks at 100 mV
SOURCE_OHM = 25
PAD_CAP    = 200e-15
IREF       = 20e-6
RX_STOP    = 4.0e-9
RX_WINDOW  = 1.5e-9
IDLE_STOP  = 9.0e-9
IDLE_START = 1.0e-9
IDLE_BAND  = 0.3                # a still output must stay this share of VDD from VDD/2

# Each driver's main input is a 2-fin inverter. A kit INVx2 (6 fins a
# side) stands in for it until the driver is listed in this bench.
LINE_LOADS = 2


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

# KLU, because Sparse 1.3 spends half a minute on the operating point of
# a single kit cell. The 1 Gohm shunts let the kit flip-flops settle at
# ss and -40 C, and the tighter reltol holds the crossings to 0.2 ps at
# a 2 ps step.
def settings(corner):
    return (".options klu rshunt=1e9 reltol=1e-4\n"
            f".temp {corner.temp:g}\n")


def line_deck(corner, code, stop, wave):
    vdd = corner.vdd
    high = (UI - EDGE) / 1e-12
    bits = "\n".join(f"Vdl{bit}    dl{bit} 0 {vdd if code >> bit & 1 else 0:g}"
                     for bit in range(CODE_BITS))
    loads = "\n".join(f"Xload{index}  0 vdd out load{index} INVx2_ASAP7_75t_L\n"
                      f"Cload{index}  load{index} 0 {{wire_cap}}" for index in range(LINE_LOADS))
    # The operating point of the kit buffer into the line does not
    # converge at every corner, so the run starts from these levels. The
    # code complements must start settled too, or every load is switched
    # in while they charge.
    levels = [f"v(xline.x{stage})={vdd if stage % 2 == 0 else 0:g}" for stage in range(17)]
    levels += [f"v(xline.dlb{bit})={0 if code >> bit & 1 else vdd:g}" for bit in range(CODE_BITS)]
    return (sim.preamble(corner, f"huadq strobe delay line, code {code}")
            + settings(corner) + f"""
* Supply and 1010 source through a kit buffer
Vdd      vdd 0 {vdd:g}
Vsrc     src 0 PULSE(0 {vdd:g} {LAUNCH / 1e-12:g}p {EDGE / 1e-12:g}p {EDGE / 1e-12:g}p {high:g}p {2 * UI / 1e-12:g}p)
Xsrc     0 vdd src in BUFx2_ASAP7_75t_L
Cin      in 0 {{wire_cap}}

* Code
{bits}

* Line and its load
Xline    in out dl0 dl1 dl2 dl3 dl4 dl5 dl6 vdd 0 dly_line
{loads}

.ic v(out)=0 {' '.join(levels)}
.tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {wave} v(in) v(out)
.endc
.end
""")


def measure_code(corner, code, stop):
    name = f"dly_code{code:03d}"
    wave = corner.path(name + ".txt")
    sim.run(corner, name, line_deck(corner, code, stop, wave))
    columns = sim.read_columns(wave)
    return pulse_delays(columns["time"], columns["v(in)"], columns["v(out)"], corner.vdd / 2,
                        LAUNCH, PULSE)


def delay_rows(corner, codes=range(CODES)):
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


def delay_table(corner):
    """Mean of rising and falling delay for codes 0 to 127, in seconds."""
    return [(rise + fall) / 2 for _, rise, fall in delay_rows(corner)]


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("code rise_ps fall_ps mean_ps\n")
        for code, rise, fall in rows:
            handle.write(f"{code} {rise * 1e12:.3f} {fall * 1e12:.3f} "
                         f"{(rise + fall) / 2 * 1e12:.3f}\n")


# ----------------------------------------------------------------------
# Receiver and divider
# ----------------------------------------------------------------------

def slicer_loads(suffix=""):
    return "\n".join(f"Xslicer{phase}{suffix} 0 vdd ph{phase}{suffix} clk{phase}{suffix} INVx2_ASAP7_75t_L\n"
                     f"Xflop{phase}{suffix}   0 vdd ph{phase}{suffix} 0 q{phase}{suffix} DFFHQNx1_ASAP7_75t_L\n"
                     f"Cclk{phase}{suffix}    clk{phase}{suffix} 0 {{wire_cap}}\n"
                     f"Cq{phase}{suffix}      q{phase}{suffix} 0 {{wire_cap}}" for phase in range(4))


def receiver_deck(corner, wave):
    vdd = corner.vdd
    hertz = 1 / CLOCK
    return (sim.preamble(corner, "huadq strobe receiver and divider")
            + settings(corner) + f"""
* Supply and reference current
Vdd      vdd 0 {vdd:g}
Iref     0 iref {IREF:g}

* Far-end strobe: 25 ohm is the line in parallel with the ODT
Vt       tsrc 0 SIN({COMMON:g} {SWING:g} {hertz:g} 0 0 0)
Vc       csrc 0 SIN({COMMON:g} {-SWING:g} {hertz:g} 0 0 0)
Rt       tsrc dqs_t {{{SOURCE_OHM}*res_scale}}
Rc       csrc dqs_c {{{SOURCE_OHM}*res_scale}}
Cpadt    dqs_t 0 {PAD_CAP:g}
Cpadc    dqs_c 0 {PAD_CAP:g}

* Receiver, divider and slicer clock loads
Xrx      dqs_t dqs_c iref ck ckb vdd 0 strobe_rx
Xdiv     ck ckb ph0 ph1 ph2 ph3 vdd 0 div2
{slicer_loads()}

.tran {MAX_STEP:g} {RX_STOP:g} 0 {MAX_STEP:g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {wave} v(ck) v(ckb) v(ph0) v(ph1) v(ph2) v(ph3)
.endc
.end
""")


def receiver_figures(corner):
    wave = corner.path("rx_div2.txt")
    sim.run(corner, "rx_div2", receiver_deck(corner, wave))
    columns = sim.read_columns(wave)
    time, level, start = columns["time"], corner.vdd / 2, RX_STOP - RX_WINDOW
    duty = max(duty_error(time, columns[name], level, CLOCK, start)
               for name in ("v(ck)", "v(ckb)"))
    phases = [columns[f"v(ph{phase})"] for phase in range(4)]
    return {"phase_error": phase_error(time, phases, level, start, UI),
            "rx_duty_error": duty}


# ----------------------------------------------------------------------
# Idle strobe
# ----------------------------------------------------------------------
# Both lines sit at VDDQ through the ODT between bursts, here through the
# running case's source resistance and pads. Each case is a receiver with
# its own offset, pads and divider, all in one deck.

def idle_cases(corner):
    sigma = corner.param("offset_sigma")
    return [("pos", sigma), ("neg", -sigma)]


def idle_outputs(suffix):
    return [f"v(ck{suffix})", f"v(ckb{suffix})"] + [f"v(ph{phase}{suffix})" for phase in range(4)]


def idle_deck(corner, wave, cases):
    vdd = corner.vdd
    blocks = []
    for suffix, offset in cases:
        blocks.append(f"""* Case {suffix}: {offset * 1e3:+.2f} mV of receiver offset
Rt_{suffix}    vdd dqs_t_{suffix} {{{SOURCE_OHM}*res_scale}}
Rc_{suffix}    vdd dqs_c_{suffix} {{{SOURCE_OHM}*res_scale}}
Cpadt_{suffix} dqs_t_{suffix} 0 {PAD_CAP:g}
Cpadc_{suffix} dqs_c_{suffix} 0 {PAD_CAP:g}
Iref_{suffix}  0 iref_{suffix} {IREF:g}
Xrx_{suffix}   dqs_t_{suffix} dqs_c_{suffix} iref_{suffix} ck_{suffix} ckb_{suffix} vdd 0 strobe_rx vos={offset:.6g}
Xdiv_{suffix}  ck_{suffix} ckb_{suffix} ph0_{suffix} ph1_{suffix} ph2_{suffix} ph3_{suffix} vdd 0 div2
{slicer_loads("_" + suffix)}
""")
    vectors = " ".join(name for suffix, _ in cases for name in idle_outputs("_" + suffix))
    return (sim.preamble(corner, "huadq strobe receiver with an idle strobe")
            + settings(corner) + f"""
Vdd      vdd 0 {vdd:g}

{chr(10).join(blocks)}
.tran {MAX_STEP:g} {IDLE_STOP:g} 0 {MAX_STEP:g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {wave} {vectors}
.endc
.end
""")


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


def read_wave(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path} was not written")
    try:
        return sim.read_columns(path)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error


def idle_figures(corner):
    wave = corner.path("rx_idle.txt")
    cases = idle_cases(corner)
    sim.run(corner, "rx_idle", idle_deck(corner, wave, cases))
    columns = read_wave(wave)
    return {"rx_idle_edges": idle_edges(columns, [suffix for suffix, _ in cases], corner.vdd / 2,
                                        IDLE_START, IDLE_BAND * corner.vdd)}


# ----------------------------------------------------------------------
# Self-test of the arithmetic
# ----------------------------------------------------------------------

def self_test():
    failures = []

    def check(name, condition):
        if not condition:
            failures.append(name)

    def expect_error(name, action):
        try:
            action()
        except sim.SimError:
            return
        failures.append(name)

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
        expect_error("missing waveform", lambda: read_wave(path))
        with open(path, "w") as handle:
            handle.write("time v(ck_a)\n0 0.7\n1e-12 0.7\n")
        check("readable waveform", read_wave(path)["v(ck_a)"] == [0.7, 0.7])
        with open(path, "w") as handle:
            handle.write("time v(ck_a)\n0 0.7\n1e-12 nan?\n")
        expect_error("garbled waveform", lambda: read_wave(path))
        with open(path, "w") as handle:
            handle.write("time v(ck_a)\n0 0.7\n1e-12\n")
        expect_error("short row", lambda: read_wave(path))

    for name in failures:
        print(f"FAIL {name}", file=sys.stderr)
    print(f"self-test: {len(failures)} failed", file=sys.stderr)
    return 1 if failures else 0


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    if sys.argv[1:] == ["--self-test"]:
        return self_test()
    try:
        corner = sim.Corner()
        rows = delay_rows(corner)
        write_table(corner.path("dly_table.txt"), rows)
        figures = delay_figures([(rise + fall) / 2 for _, rise, fall in rows])
        figures.update(receiver_figures(corner))
        figures.update(idle_figures(corner))
    except sim.SimError as error:
        sim.fail(str(error))
    sim.figure("delay_reversals", figures["delay_reversals"])
    sim.figure("delay_step_ps", figures["delay_step"] * 1e12)
    sim.figure("delay_range_ps", figures["delay_range"] * 1e12)
    sim.figure("delay_code0_ps", figures["delay_code0"] * 1e12)
    sim.figure("delay_step_min_ps", figures["delay_step_min"] * 1e12)
    sim.figure("phase_error_ps", figures["phase_error"] * 1e12)
    sim.figure("rx_duty_error_ps", figures["rx_duty_error"] * 1e12)
    sim.figure("rx_idle_edges", figures["rx_idle_edges"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
