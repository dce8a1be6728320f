#!/usr/bin/env python3
# ======================================================================
# ser4to1.py : serialiser retiming bench, PRBS-7 from kit flip-flops
# ======================================================================

import contextlib
import io
import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks
import prbs
import sim

RETIME = sim.deck_params("ser4to1_retime.sp")

UI             = RETIME["ui"]
CYCLE          = 4 * UI
EDGE           = RETIME["edge"]
CLOCK_START    = RETIME["clock_start"]

LEAD_WORDS     = 1
CHECKED_WORDS  = 16
TAIL           = 150e-12

PU_CODE        = 32
PD_CODE        = 32
DM_CODE        = 3
CODES          = {"pu_code": PU_CODE, "pd_code": PD_CODE, "dm_code": DM_CODE}

# A sample must clear these shares of vdd
LOW            = 0.2
HIGH           = 0.8

VECTORS = ("v(ck0)", "v(ck1)", "v(ck2)", "v(ck3)", "v(main)", "v(post)")


def window_open(bit):
    """Nominal rise of the phase that opens the window of serial bit `bit`."""
    return CLOCK_START + CYCLE + bit * UI


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def run_retime(corner, bits, stop):
    start = start_settings(corner)
    sources = []
    for way, stream in enumerate(prbs.lanes(bits)):
        levels = [1 - bit for bit in stream]
        wave = prbs.pwl(levels, CLOCK_START - CYCLE / 2, CYCLE, EDGE, corner.vdd)
        sources.append(f"Vdn{way}    dn{way} 0 PWL({wave})")
    params = dict(CODES, stop=stop)
    lines = sources + blocks.wrapped(".ic", start)
    try:
        sim.run_deck(corner, "ser4to1", "ser4to1_retime.sp", params, lines,
                     outputs=["ser4to1_retime.txt"])
    except sim.SimError:
        if not stopped(corner.path("ser4to1.log")):
            raise
        # At ff -40 C with res_scale 1.2 the driver rings under the trapezoidal
        # rule on data edges too, so such a run is repeated with Gear.
        print("ser4to1: time step too small, run again with Gear integration",
              file=sys.stderr)
        sim.run_deck(corner, "ser4to1_gear", "ser4to1_retime.sp", params,
                     lines + [".options method=gear"], outputs=["ser4to1_retime.txt"])
    return sim.read_wave(corner.path("ser4to1_retime.txt"))


def stopped(log):
    if not os.path.isfile(log):
        return False
    with open(log) as handle:
        return "timestep too small" in handle.read().lower()


# ----------------------------------------------------------------------
# Start state
# ----------------------------------------------------------------------
# The driver and ODT are preset to their DC state with main and post low,
# so that the first transition of the driver carries data.

STATE_PREFIXES = ("xdrv.", "xodt.")
STATE_CHECKED  = ("pad", "xdrv.mainf", "xdrv.postb", "xodt.xlegs.fpb")
_print_all = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def driver_guess(vdd, pu_code, pd_code, dm_code):
    """Logic levels of driver and ODT nodes with main and post low."""
    codes = {"pu": pu_code, "pd": pd_code}
    dm0, dm1 = dm_code & 1, dm_code >> 1 & 1
    selects = {"xleg0": dm0 | dm1, "xleg1": dm1, "xleg2": dm0 & dm1, "xlegs": 0}
    pad = vdd * (1 + sum(selects.values()) / 12) / 2
    guess = {"pad": pad, "xdrv.mainb": vdd, "xdrv.mainf": 0.0, "xdrv.posta": vdd,
             "xdrv.postf": 0.0, "xdrv.postb": vdd, "xdrv.or12": vdd, "xdrv.and12": 0.0,
             "xdrv.sel0": vdd * selects["xleg0"], "xdrv.sel0b": vdd * (1 - selects["xleg0"]),
             "xdrv.sel2": vdd * selects["xleg2"], "xdrv.sel2b": vdd * (1 - selects["xleg2"])}

    # A selected leg passes postb, which is high
    for leg, selected in selects.items():
        guess.update(blocks.leg_levels(f"xdrv.{leg}", codes, pad, vdd, bool(selected)))
        guess[f"xdrv.{leg}.selb"] = vdd * (1 - selected)
    guess.update(blocks.odt_levels("xodt.xlegs", codes, pad, vdd))
    return guess


def read_state(path):
    """Node voltages of driver, ODT and pad from a print all listing."""
    if not os.path.isfile(path):
        raise sim.SimError(f"{path} was not written")
    voltages = {}
    with open(path) as handle:
        for line in handle:
            match = _print_all.match(line)
            if not match:
                continue
            name = match.group(1).lower()
            if "#" not in name and (name == "pad" or name.startswith(STATE_PREFIXES)):
                voltages[name] = float(match.group(2))
    missing = [node for node in STATE_CHECKED if node not in voltages]
    if missing:
        raise sim.SimError(f"{path}: no DC state of {', '.join(missing)}")
    return voltages


def start_settings(corner):
    vdd = corner.vdd
    guess = driver_guess(vdd, PU_CODE, PD_CODE, DM_CODE)
    settings = [f"v({node})={value:.6g}" for node, value in sorted(guess.items())]
    sim.run_deck(corner, "ser4to1_state", "ser4to1_state.sp", CODES,
                 blocks.wrapped(".nodeset", settings), outputs=["ser4to1_state.txt"])
    state = read_state(corner.path("ser4to1_state.txt"))
    if abs(state["xdrv.mainf"]) > LOW * vdd or state["xdrv.postb"] < HIGH * vdd:
        raise sim.SimError("the driver's DC state does not hold main and post low")
    start = [f"v({node})={value:.6g}" for node, value in sorted(state.items())]
    return start + blocks.serialiser_rest(vdd, "xser")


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
    test = sim.SelfTest()
    expect = test.check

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
    test.expect_error("missing post column fails", lambda: analyse(missing, bits, vdd, first, count))

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "garbled.txt")
        with open(path, "w") as handle:
            handle.write("time v(main)\n0 0.1\n1e-12 0.2 0.3\n")
        test.expect_error("garbled waveform fails", lambda: sim.read_wave(path))
        with open(path, "w") as handle:
            handle.write("time v(main)\n0 0.1\n1e-12 high\n")
        test.expect_error("garbled number fails", lambda: sim.read_wave(path))

    # Exit status on bit errors
    printed, warned = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(warned):
        status = sim.report(figures_of(flipped), failures)
        clean = sim.report(figures_of(good), failures)
    expect("bit errors exit 1", status == 1)
    expect("a clean block exits 0", clean == 0)
    expect("figures are printed with bit errors",
           f"ser_errors = {2 * count}" in printed.getvalue()
           and "ser_delay_ps = 30" in printed.getvalue())
    expect("the failure gives the error count", f"{2 * count} of {2 * count}" in warned.getvalue())

    # Gear retry
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "run.log")
        with open(path, "w") as handle:
            handle.write('doAnalyses: TRAN:  Timestep too small; time = 6.65635e-09, '
                         'timestep = 2.5e-24: trouble with node "xdrv.mainb"\n')
        expect("a stopped transient is run again", stopped(path))
        with open(path, "w") as handle:
            handle.write("Error: unknown subckt: xser\n")
        expect("another error is not run again", not stopped(path))
        expect("a missing log is not run again", not stopped(os.path.join(folder, "none.log")))

    # Start state
    guess = driver_guess(vdd, 32, 32, 3)
    expect("three legs carry postb high at dm 3",
           all(guess[f"xdrv.{leg}.data"] == vdd for leg in ("xleg0", "xleg1", "xleg2"))
           and guess["xdrv.xlegs.data"] == 0.0 and abs(guess["pad"] - 0.625 * vdd) < 1e-12)
    guess = driver_guess(vdd, 32, 32, 1)
    expect("one leg carries postb at dm 1",
           guess["xdrv.xleg0.data"] == vdd and guess["xdrv.xleg1.data"] == 0.0
           and guess["xdrv.xleg2.data"] == 0.0 and guess["xdrv.xleg0.selb"] == 0.0)

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "state.txt")
        listing = ["pad = 5.285122e-01", "xdrv.mainf = 4.442678e-08",
                   "xdrv.postb = 7.35e-01", "xodt.xlegs.fpb = 7.24e-01",
                   "n.xdrv.nand1n#di = 3.9e-08", "vdd#branch = -1.2e-03", "main = 0.0"]
        with open(path, "w") as handle:
            handle.write("\n".join(listing) + "\n")
        state = read_state(path)
        expect("state reads pad", abs(state.get("pad", 0.0) - 0.5285122) < 1e-12)
        expect("state keeps driver and ODT nodes alone", sorted(state) ==
               ["pad", "xdrv.mainf", "xdrv.postb", "xodt.xlegs.fpb"])
        with open(path, "w") as handle:
            handle.write("\n".join(listing[1:]) + "\n")
        test.expect_error("state without pad fails", lambda: read_state(path))
        with open(path, "w") as handle:
            handle.write("\n".join(["pad = high"] + listing[1:]) + "\n")
        test.expect_error("garbled state fails", lambda: read_state(path))
        test.expect_error("missing state fails",
                          lambda: read_state(os.path.join(folder, "none.txt")))

    return test.report()


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def figures_of(result):
    return {"ser_errors": result["errors"],
            "ser_bits": result["checked"],
            "ser_delay_ps": result["delay"] * 1e12,
            "ser_edge_ps": result["edge"] * 1e12}


def failures(figures):
    if figures["ser_errors"]:
        return [f"{figures['ser_errors']} of {figures['ser_bits']} samples of main and "
                "post in error"]
    return []


def bench(corner):
    words = LEAD_WORDS + CHECKED_WORDS
    bits = prbs.prbs7(4 * words)
    first, count = 4 * LEAD_WORDS, 4 * CHECKED_WORDS
    columns = run_retime(corner, bits, window_open(4 * words) + TAIL)
    return figures_of(analyse(columns, bits, corner.vdd, first, count))


if __name__ == "__main__":
    sys.exit(sim.main(bench, self_test, failures))
