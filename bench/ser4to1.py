#!/usr/bin/env python3
# ======================================================================
# ser4to1.py : serialiser retiming bench, PRBS-7 from kit flip-flops
# ======================================================================

import math
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import prbs
import sim

UI = sim.UI
CYCLE = 4 * UI
EDGE = 20e-12
CLOCK_START = 200e-12

LEAD_WORDS = 1
CHECKED_WORDS = 16
TAIL = 150e-12
MAX_STEP = 2e-12

PU_CODE = 32
PD_CODE = 32
DM_CODE = 3

# A sample must clear these shares of vdd
LOW = 0.2
HIGH = 0.8

INCLUDES = ("spice/drv.sp", "spice/odt.sp")
VECTORS = ("v(ck0)", "v(ck1)", "v(ck2)", "v(ck3)", "v(main)", "v(post)")


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def window_open(bit):
    """Nominal rise of the phase that opens the window of serial bit `bit`."""
    return CLOCK_START + CYCLE + bit * UI


def bus(code, width):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(width))


def body(vdd, bits):
    lines = ["* Supply",
             f"Vdd     vdd 0 {vdd:g}",
             "",
             "* Quarter-rate clocks through kit buffers"]
    high = CYCLE / 2 - EDGE
    for phase in range(4):
        delay = CLOCK_START + phase * UI
        lines += [f"Vck{phase}    ck{phase}_src 0 PULSE(0 {vdd:g} {delay:.6g} {EDGE:g} "
                  f"{EDGE:g} {high:.6g} {CYCLE:.6g})",
                  f"Xck{phase}    0 vdd ck{phase}_src ck{phase} BUFx4_ASAP7_75t_L",
                  f"Cck{phase}    ck{phase} 0 {{wire_cap}}"]

    # The flip-flops take their own ck0 buffer so that the serialiser's
    # four phases carry equal loads.
    lines += ["", "* PRBS-7 flip-flops, fed inverted because only QN is out",
              "Xckf    0 vdd ck0_src ckf BUFx4_ASAP7_75t_L",
              "Cckf    ckf 0 {wire_cap}"]
    for way, stream in enumerate(prbs.lanes(bits)):
        levels = [1 - bit for bit in stream]
        wave = prbs.pwl(levels, CLOCK_START - CYCLE / 2, CYCLE, EDGE, vdd)
        lines += [f"Vdn{way}    dn{way} 0 PWL({wave})",
                  f"Xff{way}    0 vdd ckf dn{way} d{way} DFFHQNx1_ASAP7_75t_L",
                  f"Cd{way}     d{way} 0 {{wire_cap}}"]

    lines += ["", "* Serialiser",
              "Xser    d0 d1 d2 d3 ck0 ck1 ck2 ck3 main post vdd 0 ser4to1",
              "",
              "* Driver into the termination",
              f"Xdrv    main post {bus(DM_CODE, 2)} {bus(PU_CODE, 6)}",
              f"+       {bus(PD_CODE, 6)} pad vdd 0 drv",
              f"Xodt    {bus(PU_CODE, 6)} pad vdd 0 odt"]
    return lines


def deck(corner, bits, stop, wave):
    text = sim.preamble(corner, "ser4to1 retiming bench", INCLUDES)
    text += f".temp {corner.temp:g}\n\n"
    text += "\n".join(body(corner.vdd, bits)) + "\n\n"
    # uic skips an operating point of several thousand Newton steps on the
    # latch loops. The supply is up from the first step and the cells
    # settle well inside the first word, which is not checked.
    text += f".tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g} uic\n"
    text += ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
    text += f"wrdata {wave} " + " ".join(VECTORS) + "\n"
    text += ".endc\n.end\n"
    return text


# ----------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------

def crossings(time, values, level, direction=0):
    """Interpolated times where values pass level; direction +1 rising, -1 falling, 0 both."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after and direction >= 0:
            sense = 1
        elif before >= 0 > after and direction <= 0:
            sense = -1
        else:
            continue
        share = before / (before - after)
        found.append((time[index - 1] + share * (time[index] - time[index - 1]), sense, index))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise sim.SimError(f"sample at {when:.4g} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def level_time(time, values, start, level, step, limit):
    """Walk segments from index start in direction step until values pass level."""
    index = start
    while 0 <= index + step < len(values) and abs(time[index] - time[start]) <= limit:
        following = index + step
        if (values[index] - level) * (values[following] - level) <= 0:
            span = values[following] - values[index]
            share = (level - values[index]) / span if span != 0 else 0.0
            return time[index] + share * (time[following] - time[index])
        index = following
    raise sim.SimError(f"edge near {time[start]:.4g} s does not reach {level:.3g} V within one UI")


def analyse(columns, bits, vdd, first, count):
    """Check windows first..first+count-1 and measure delay and edges of main."""
    for name in ("time",) + VECTORS:
        if name not in columns:
            raise sim.SimError(f"waveform has no column {name}")
    if first < 1 or first + count > len(bits):
        raise sim.SimError("checked windows lie outside the pattern")
    time = columns["time"]
    main, post = columns["v(main)"], columns["v(post)"]
    middle = vdd / 2

    # Window edges from the buffered phases
    rises = [[t for t, _, _ in crossings(time, columns[f"v(ck{phase})"], middle, 1)]
             for phase in range(4)]
    opens = []
    for bit in range(first, first + count):
        nominal = window_open(bit)
        near = [t for t in rises[bit % 4] if abs(t - nominal) < UI / 2]
        if len(near) != 1:
            raise sim.SimError(f"no single ck{bit % 4} rise near {nominal:.4g} s")
        opens.append(near[0])
    every_rise = sorted(t for phase in rises for t in phase)

    # Clock to main
    span_start, span_stop = opens[0] - UI / 2, opens[-1] + UI
    edges = [edge for edge in crossings(time, main, middle)
             if span_start <= edge[0] <= span_stop]
    if not edges:
        raise sim.SimError("main never crosses vdd/2 in the checked windows")
    delays = []
    for when, _, _ in edges:
        before = [t for t in every_rise if t <= when]
        if not before:
            raise sim.SimError(f"main edge at {when:.4g} s precedes every clock rise")
        delays.append(when - before[-1])
    typical = sorted(delays)[len(delays) // 2]

    # Levels at window centres
    errors = 0
    for offset, opened in enumerate(opens):
        bit = first + offset
        when = opened + typical + UI / 2
        for values, expected in ((main, bits[bit]), (post, bits[bit - 1])):
            level = value_at(time, values, when)
            good = level > HIGH * vdd if expected else level < LOW * vdd
            errors += 0 if good else 1

    # 20-80% edges of main
    slowest = 0.0
    for when, sense, index in edges:
        # The mid-level segment itself is searched first, because a sharp
        # edge can pass both levels between two time points.
        early = level_time(time, main, index, (LOW if sense > 0 else HIGH) * vdd, -1, UI)
        late = level_time(time, main, index - 1, (HIGH if sense > 0 else LOW) * vdd, 1, UI)
        slowest = max(slowest, late - early)

    return {"errors": errors, "checked": 2 * count,
            "delay": max(delays), "edge": slowest}


# ----------------------------------------------------------------------
# Self-test of the measures
# ----------------------------------------------------------------------
# Synthetic phases and outputs with known delay and edges, sampled at
# 0.5 ps. Each case must give its known answer or fail as it should.

def synthetic(bits, vdd, delay, rise, fall, post_lag=UI, flip=False, step=0.5e-12):
    stop = window_open(len(bits)) + UI
    time = [index * step for index in range(int(stop / step))]

    def ramp(t, centre, width):
        return min(1.0, max(0.0, (t - centre) / width + 0.5))

    def clock(t, phase):
        position = (t - CLOCK_START - phase * UI) % CYCLE
        if position < CYCLE / 2:
            return vdd * min(1.0, position / EDGE)
        return vdd * (1.0 - min(1.0, (position - CYCLE / 2) / EDGE))

    def data(lag):
        levels = [1 - bit if flip else bit for bit in bits]
        changes = [(window_open(bit) + EDGE / 2 + delay + lag - UI,
                    levels[bit] - levels[bit - 1],
                    (rise if levels[bit] else fall) / 0.6)
                   for bit in range(1, len(bits)) if levels[bit] != levels[bit - 1]]
        return [vdd * (levels[0] + sum(sign * ramp(t, centre, width)
                                       for centre, sign, width in changes
                                       if t > centre - width))
                for t in time]

    columns = {"time": time, "v(main)": data(UI), "v(post)": data(UI + post_lag)}
    for phase in range(4):
        columns[f"v(ck{phase})"] = [clock(t, phase) for t in time]
    return columns


def self_test():
    bits = prbs.prbs7(4 * (LEAD_WORDS + 4))
    vdd, first, count = 0.7, 4 * LEAD_WORDS, 16
    failures = []

    def expect(name, condition):
        if not condition:
            failures.append(name)
        print(("pass  " if condition else "FAIL  ") + name)

    good = analyse(synthetic(bits, vdd, 30e-12, 8e-12, 8e-12), bits, vdd, first, count)
    expect("clean pattern has no error", good["errors"] == 0 and good["checked"] == 32)
    expect("delay reads 30 ps", abs(good["delay"] - 30e-12) < 1e-12)
    expect("edge reads 8 ps", abs(good["edge"] - 8e-12) < 0.5e-12)

    slow_rise = analyse(synthetic(bits, vdd, 30e-12, 16e-12, 8e-12), bits, vdd, first, count)
    slow_fall = analyse(synthetic(bits, vdd, 30e-12, 8e-12, 16e-12), bits, vdd, first, count)
    expect("slow rise is the worst edge", abs(slow_rise["edge"] - 16e-12) < 0.5e-12)
    expect("slow fall is the worst edge", abs(slow_fall["edge"] - 16e-12) < 0.5e-12)

    coarse = analyse(synthetic(bits, vdd, 30e-12, 1.5e-12, 1.5e-12, step=2e-12),
                     bits, vdd, first, count)
    expect("edge inside one time step is measured", coarse["edge"] < 2.5e-12)

    late = analyse(synthetic(bits, vdd, 60e-12, 8e-12, 8e-12), bits, vdd, first, count)
    expect("delay of 60 ps is not halved", abs(late["delay"] - 60e-12) < 1e-12)

    same = analyse(synthetic(bits, vdd, 30e-12, 8e-12, 8e-12, post_lag=0.0),
                   bits, vdd, first, count)
    expected = sum(bits[bit] != bits[bit - 1] for bit in range(first, first + count))
    expect("post without its lag is caught", same["errors"] == expected > 0)

    flipped = analyse(synthetic(bits, vdd, 30e-12, 8e-12, 8e-12, flip=True),
                      bits, vdd, first, count)
    expect("inverted data is caught", flipped["errors"] == 2 * count)

    missing = synthetic(bits, vdd, 30e-12, 8e-12, 8e-12)
    del missing["v(post)"]
    try:
        analyse(missing, bits, vdd, first, count)
        expect("missing post column fails", False)
    except sim.SimError:
        expect("missing post column fails", True)

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "garbled.txt")
        with open(path, "w") as handle:
            handle.write("time v(main)\n0 0.1\n1e-12 0.2 0.3\n")
        try:
            sim.read_columns(path)
            expect("garbled waveform fails", False)
        except sim.SimError:
            expect("garbled waveform fails", True)

    return 1 if failures else 0


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    if sys.argv[1:] == ["--self-test"]:
        return self_test()

    try:
        corner = sim.Corner()
        words = LEAD_WORDS + CHECKED_WORDS
        bits = prbs.prbs7(4 * words)
        first, count = 4 * LEAD_WORDS, 4 * CHECKED_WORDS
        stop = window_open(4 * words) + TAIL

        wave = corner.path("ser4to1.txt")
        sim.run(corner, "ser4to1", deck(corner, bits, stop, wave))
        result = analyse(sim.read_columns(wave), bits, corner.vdd, first, count)
    except (sim.SimError, OSError) as problem:
        sim.fail(str(problem))

    sim.figure("ser_errors", result["errors"])
    sim.figure("ser_bits", result["checked"])
    sim.figure("ser_delay_ps", result["delay"] * 1e12)
    sim.figure("ser_edge_ps", result["edge"] * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
