#!/usr/bin/env python3
# ======================================================================
# blocks.py : block runs of one corner for the link model tables
# ======================================================================

import bisect
import concurrent.futures
import copy
import math
import os
import random
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import prbs
import sim
import zq

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

UI            = sim.UI
CYCLE         = 4 * UI
EDGE          = 20e-12
CLOCK_START   = 250e-12
RAMP          = 50e-12
STEPS         = (3e-12, 2e-12, 1e-12)
FINE_STEPS    = (2e-12, 1e-12)
STEP_MARK     = "@step@"
GRID          = 1e-12

SEED          = 20261
DQ_COUNT      = 8
SLICERS       = 4
PAD_CAP       = 200e-15
FAR_OHM       = 25.0              # line in parallel with the ODT
DECOUPLE      = 500e-15           # the Vref DAC's own decoupling capacitor
VREF_START    = 31

PULSE_TAIL    = 15                # UI kept after the flight time
TABLE_CODES   = (0, 16, 32, 48, 64, 80, 96, 112, 127)
DELAY_PULSE   = 1                 # the second pulse, after one whole 1010 period
DELAY_LAUNCH  = 60e-12
DELAY_STOP    = 12 * UI
DELAY_SPAN    = 10 * UI           # first stop of the longest code
DELAY_TAIL    = 30e-12

DAC_MID_STEP  = (32, 33)
DAC_TAU_STEPS = ((0, 1), DAC_MID_STEP, (62, 63))
DAC_LEAD      = 0.5e-9
DAC_SPAN      = 15e-9
DAC_STEPS     = (80e-12, 10e-12, 3e-12)

TRIP_SPAN     = 20e-3             # either side of the seed offset
TRIP_GRID     = TRIP_SPAN / 256   # nine halvings of the whole range
CLOCK_RISE    = 150e-12           # slicer clock edge in the short decks
DECIDE        = 2 * UI            # the capture flip-flop samples two phases later
APERTURE      = (-60e-12, 100e-12)
APERTURE_GRID = (APERTURE[1] - APERTURE[0]) / 512
SEARCH_RUNS   = 24
EDGE_LEAD     = 100e-12
EDGE_TAIL     = 150e-12

STROBE_SPAN   = 20 * UI
STROBE_START  = 300e-12           # the divider has taken its state
STROBE_WINDOW = 8 * UI
STROBE_DRIFT  = 0.5e-12
IREF          = 20e-6

ZQ_NEAR_SPAN  = 2e-3
OP_GROUP      = 8                 # the operating point's CPU grows much faster than its size

TOOLS    = os.path.join(sim.ROOT, "build", "bin")
INCLUDES = ("spice/drv.sp", "spice/odt.sp")


class MeasureError(sim.SimError):
    pass


# ----------------------------------------------------------------------
# CPU accounting
# ----------------------------------------------------------------------
# CPU time of the ngspice runs that the calling thread waited for, so
# parsing and operating points count as well as the transient, and runs
# in other threads do not.

class Ledger:
    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}
        self.levels = {}
        self.limits = {}
        self.lock = threading.Lock()

    def _now(self):
        return sim.thread_cpu()

    def run(self, name, deck):
        start = self._now()
        try:
            return sim.run(self.corner, name, deck)
        finally:
            self.add(name, self._now() - start)

    def run_file(self, name, deck_path, folder, log_path):
        start = self._now()
        try:
            return sim.run_file(name, deck_path, folder, log_path)
        finally:
            self.add(name, self._now() - start)

    # A transient that stops with a time step too small is run again at
    # the next smaller step limit, and the rest of its family keeps that
    # limit. At ff and -40 C the pulse, delay and strobe decks stop at
    # 3 ps, late in the run, so they start at 2 ps everywhere; the slicer
    # decks and the DAC step run at their first limit at every corner.
    def transient(self, family, name, deck, steps=STEPS):
        while True:
            level = self.levels.get(family, 0)
            try:
                log = self.run(name, deck.replace(STEP_MARK, f"{steps[level]:g}"))
                self.limits[family] = steps[level]
                return log
            except sim.AccountError:
                raise
            except sim.SimError:
                log = self.corner.path(name + ".log")
                stopped = os.path.isfile(log) and "timestep too small" in open(log).read().lower()
                if not stopped or level + 1 >= len(steps):
                    raise
                self.levels[family] = level + 1

    def call(self, name, action, *arguments):
        start = self._now()
        try:
            return action(*arguments)
        finally:
            self.add(name, self._now() - start)

    def add(self, name, seconds):
        group = re.sub(r"_\d+$", "", name)
        with self.lock:
            self.cpu[group] = self.cpu.get(group, 0.0) + seconds

    def total(self):
        return sum(self.cpu.values())

    def at(self, corner):
        """The same books, with runs in the folder of corner."""
        view = copy.copy(self)
        view.corner = corner
        return view


# ----------------------------------------------------------------------
# Offsets and channel
# ----------------------------------------------------------------------
# DQ 0 takes the first four draws, as the transistor lane does, and the
# strobe receiver the fifth.

def offsets(corner):
    sigma = corner.param("offset_sigma")
    draw = random.Random(SEED)
    table = {(0, slicer): draw.gauss(0.0, sigma) for slicer in range(SLICERS)}
    receiver = draw.gauss(0.0, sigma)
    for dq in range(1, DQ_COUNT):
        for slicer in range(SLICERS):
            table[(dq, slicer)] = draw.gauss(0.0, sigma)
    return table, receiver


_figure = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def channel(corner):
    program = os.path.join(TOOLS, "channel_gen")
    if not os.path.isfile(program):
        raise sim.SimError(f"{program} is missing, run make tools")
    folder = corner.path("blk_channel")
    result = subprocess.run([program, "--params",
                             os.path.join(sim.ROOT, "model", "channel", "board.params"),
                             "--loss-db", f"{corner.param('channel_loss_db'):g}",
                             "--out", folder],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise sim.SimError(f"channel_gen exit {result.returncode}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = _figure.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    flight = figures.get("flight_time_s")
    if flight is None or not 0 < flight < 10e-9:
        raise sim.SimError(f"channel_gen gave no usable flight time ({flight})")
    path = os.path.join(folder, "channel.sp")
    if not os.path.isfile(path):
        raise sim.SimError(f"channel_gen wrote no {path}")
    return path, flight


# ----------------------------------------------------------------------
# Deck helpers
# ----------------------------------------------------------------------

def rails(code, width):
    if not 0 <= code < (1 << width):
        raise sim.SimError(f"code {code} does not fit {width} bits")
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(width))


def wrapped(head, words, width=76):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width and line.strip() not in ("", "+", head):
            lines.append(line)
            line = "+"
        line = f"{line} {word}"
    lines.append(line)
    return lines


def pwl_text(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def wave_control(path, vectors):
    return (".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {path} {' '.join(vectors)}\nrusage all\n.endc\n")


def ladder_level(vdd, code):
    return vdd * (176.4 + code) / 252.0


# ----------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------

def interpolate(time, values, at):
    if at <= time[0]:
        return values[0]
    index = bisect.bisect_left(time, at)
    if index >= len(time):
        return values[-1]
    fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def resample(time, values, start, stop, step=GRID):
    count = int(round((stop - start) / step)) + 1
    return [interpolate(time, values, start + index * step) for index in range(count)]


def mean_between(time, values, start, stop):
    picked = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not picked:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return sum(picked) / len(picked)


# ----------------------------------------------------------------------
# Search and fit
# ----------------------------------------------------------------------

class Search:
    """Search for the value at which a decision turns from 0 to 1.

    The decision must be 0 below the flip and 1 above it. Without a start
    the search bisects the range. With one it walks out from the start in
    strides of one, two, four and more times the resolution until the
    decision turns, and then bisects that bracket. Both ends of the final
    bracket must have been seen, or the flip lay outside the range and
    the search fails.
    """

    def __init__(self, low, high, resolution, label, start=None):
        self.floor, self.ceiling = low, high
        self.low, self.high = low, high
        self.resolution, self.label = resolution, label
        self.seen_low = self.seen_high = False
        self.settled = self.outside = False
        self.walking = start is not None
        self.stride = resolution
        self.next = (low + high) / 2 if start is None else min(max(start, low), high)
        self.origin = self.next

    def probe(self):
        return self.next

    # An output still unresolved at the capture time means the probe sits
    # on the flip itself, so the search ends there.
    def record(self, value, decision):
        if self.done():
            return
        if decision is None:
            self.low = self.high = value
            self.seen_low = self.seen_high = self.settled = True
            return
        if decision:
            self.high, self.seen_high = value, True
        else:
            self.low, self.seen_low = value, True
        if self.seen_low and self.seen_high or not self.walking:
            self.next = self.middle()
            return

        # A probe that lands off its aim, as a first trip probe does by the
        # vref node's start-up drift, is repeated before the walk goes on.
        if abs(value - self.next) > self.resolution / 4:
            return

        # Still on one side: step on from the last probe, so that every
        # probe lies on the start's grid, and stop at the end of the range
        if decision:
            self.outside = self.next <= self.floor
            self.next = max(self.floor, self.next - self.stride)
        else:
            self.outside = self.next >= self.ceiling
            self.next = min(self.ceiling, self.next + self.stride)
        self.stride *= 2

    # A walk halves its bracket on the grid of its start where a grid point
    # lies inside, so a bracket with an end off the grid comes back onto it.
    def middle(self):
        middle = (self.low + self.high) / 2
        if not self.walking:
            return middle
        point = self.origin + round((middle - self.origin) / self.resolution) * self.resolution
        return point if self.low < point < self.high else middle

    # Trip brackets end on measured input differences, which may differ
    # from the probes by microvolts, so a bracket a quarter wider than the
    # resolution counts as closed.
    def done(self):
        if self.settled or self.outside:
            return True
        if not (self.seen_low or self.seen_high):
            return False
        return self.high - self.low <= 1.25 * self.resolution

    def result(self):
        if not (self.seen_low and self.seen_high):
            side = "below" if not self.seen_high else "above"
            raise MeasureError(f"{self.label}: the flip lies {side} the search range")
        return (self.low + self.high) / 2


def exponential_tau(time, values, final, start):
    """Time constant of values settling to final, from start on."""
    points = [(moment, abs(final - value)) for moment, value in zip(time, values)
              if moment >= start]
    if len(points) < 3:
        raise MeasureError("too few points to fit a settling time constant")
    initial = points[0][1]
    used = [(moment, math.log(gap)) for moment, gap in points
            if 0.05 * initial <= gap <= 0.9 * initial and gap > 0]
    if len(used) < 3:
        raise MeasureError("the settling never passes from 90% to 5% of its start")
    count = len(used)
    mean_time = sum(moment for moment, _ in used) / count
    mean_log = sum(value for _, value in used) / count
    spread = sum((moment - mean_time) ** 2 for moment, _ in used)
    slope = sum((moment - mean_time) * (value - mean_log) for moment, value in used) / spread
    if slope >= 0:
        raise MeasureError("the DAC output moves away from its final level")
    residual = max(abs(value - (mean_log + slope * (moment - mean_time)))
                   for moment, value in used)
    if residual > 0.3:
        raise MeasureError(f"the settling is not exponential (log residual {residual:.2f})")
    return -1.0 / slope


def decision(value, vdd, label):
    if not math.isfinite(value):
        raise MeasureError(f"{label}: decision level is not a number")
    if abs(value - vdd / 2) < 0.1 * vdd:
        return None
    return int(value > vdd / 2)


# ----------------------------------------------------------------------
# ZQ codes and replica table
# ----------------------------------------------------------------------

# The comparator trips within a millivolt of its own offset, so its
# staircase first covers 2 mV either side of it on the driver bench's
# 0.5 mV steps, and the whole staircase runs only if the trip lies outside.
def zq_comparator(ledger, corner):
    vos = zq.comparator_offset(corner)
    try:
        trips = ledger.call("zq_trips", zq.comparator_trips, corner, [vos], ZQ_NEAR_SPAN,
                            "zq_trips_near")
    except zq.OutsideError:
        trips = ledger.call("zq_trips", zq.comparator_trips, corner, [vos])
    return vos, trips[0]


# Levels printed by the operating-point decks, one node a code
def printed_levels(log, node, codes, name):
    values = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*v\({node}(\d+)\)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[int(match.group(1))] = float(match.group(2))
    missing = [code for code in codes if code not in values]
    if missing:
        raise sim.SimError(f"{name}: no {node} level for codes {missing}")
    return [values[code] for code in codes]


# The replica node at each code is a DC state, so it comes from operating
# points of replicas, one a code and each behind its own ZQ resistor,
# OP_GROUP to a deck. Every leg node is preset by .nodeset from its logic
# level, because a replica started without them falls back to gmin
# stepping. The nodes between off devices float at -40 C and fail gmin
# stepping too, so they take 1 Gohm shunts, as the DQ states do, which
# move a replica node by under 1 uV.

def replica_levels(ledger, corner, step, held_code=0):
    vdd = corner.vdd
    node = "zq" if step == "pu" else "mid"
    levels = {}
    for first in range(0, zq.CODES, OP_GROUP):
        codes = range(first, first + OP_GROUP)
        lines = [f"Vdd     vdd 0 {vdd:g}"]
        settings = []
        for code in codes:
            pu, pd = (code, held_code) if step == "pu" else (held_code, code)
            lines += [f"Xrep{code}  {rails(pu, 6)} {rails(pd, 6)} zq{code} mid{code} vdd 0 "
                      "zq_replica",
                      f"Rzq{code}   zq{code} 0 {zq.ZQ_RESISTOR:g}"]
            prefix = f"xrep{code}"
            legs = ((f"{prefix}.xzqleg", {"pu": pu, "pd": 0}, True),
                    (f"{prefix}.xmidpu", {"pu": pu, "pd": 0}, True),
                    (f"{prefix}.xmidpd", {"pu": 0, "pd": pd}, False))
            for leg, leg_codes, high in legs:
                guess = leg_levels(leg, leg_codes, vdd / 2, vdd, high)
                settings += [f"v({name})={value:.6g}" for name, value in guess.items()]
            settings += [f"v(zq{code})={vdd / 2:.6g}", f"v(mid{code})={vdd / 2:.6g}"]
        name = f"blk_zq_{step}_levels_{first}"
        text = sim.preamble(corner, f"huadq ZQ replica, {node} at {step} codes {first} to "
                            f"{first + OP_GROUP - 1}")
        text += ".options klu rshunt=1e9\n" + "\n".join(lines) + "\n"
        text += "\n".join(wrapped(".nodeset", settings)) + "\n"
        text += ".control\nop\n" + "".join(f"print v({node}{code})\n" for code in codes)
        text += "rusage all\n.endc\n.end\n"
        levels.update(zip(codes, printed_levels(ledger.run(name, text), node, codes, name)))
    return [levels[code] for code in range(zq.CODES)]


# comparator gives (offset, trips) once its own run is done, so that the
# pull-up levels need not wait for it.
def zq_tables(ledger, corner, comparator):
    pu_nodes = replica_levels(ledger, corner, "pu")
    vos, trips = comparator()
    pu_sweep = zq.from_reference(corner, pu_nodes)
    pu = zq.search(zq.write_table(corner.path("blk_zq_pu.table"),
                                  zq.decisions("pu", pu_sweep, trips)))[1]
    pd_nodes = replica_levels(ledger, corner, "pd", pu)
    pd_sweep = zq.from_reference(corner, pd_nodes)
    pd = zq.search(zq.write_table(corner.path("blk_zq_pd.table"),
                                  zq.decisions("pd", pd_sweep, trips)))[1]

    rows = [(0, code, value) for code, value in enumerate(pu_nodes)]
    rows += [(1, code, value) for code, value in enumerate(pd_nodes)]
    return {"pu": pu, "pd": pd, "vos": vos, "trips": trips, "rows": rows}


# ----------------------------------------------------------------------
# DQ pulse response
# ----------------------------------------------------------------------
# The pulse run starts at full supply in the DC state of a long run of
# zeros, with every node of the driver, ODT, pads and channel and every
# channel inductor current preset. A supply ramp, or a channel started
# from zero, sends start-up waves along the line that reach the far end
# at one and two flight times, inside the pulse's tail.
#
# The state comes from an operating point of driver, channel and ODT
# with main and post held low. Its own Newton run needs every node
# preset by .nodeset, or it falls back to gmin stepping through singular
# matrices: the driver and ODT nodes from their logic levels, the channel
# from a linear operating point between nominal 50 ohm ends.

_print_all = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_state(path, prefixes):
    voltages, currents = {}, {}
    with open(path) as handle:
        for line in handle:
            match = _print_all.match(line)
            if not match:
                continue
            name, value = match.group(1).lower(), float(match.group(2))
            if name.startswith("l.xch.") and name.endswith("#branch"):
                currents[name[len("l.xch."):-len("#branch")]] = value
            elif name.startswith(prefixes) or name in ("dq_tx", "dq_rx"):
                voltages[name] = value
    if "dq_rx" not in voltages or not currents:
        raise sim.SimError(f"{path}: no DC state")
    return voltages, currents


def leg_levels(prefix, codes, pad, vdd, high):
    data = vdd if high else 0.0
    levels = {"selb": vdd, "x": data, "xb": vdd - data, "data": data, "db": vdd - data,
              "fpb": pad, "fnb": pad if high else 0.1 * pad}
    for bit in range(6):
        up, down = codes["pu"] >> bit & 1, codes["pd"] >> bit & 1
        levels.update({f"pdb{bit}": 0.0 if down else vdd,
                       f"gp{bit}": 0.0 if high and up else vdd,
                       f"sp{bit}": 0.0 if up or not high else vdd,
                       f"gn{bit}": vdd if down and not high else 0.0,
                       f"sn{bit}": vdd if down else 0.0,
                       f"fp{bit}": pad, f"fn{bit}": 0.1 * pad if down and not high else pad})
    return {f"{prefix}.{name}": value for name, value in levels.items()}


def odt_levels(prefix, codes, pad, vdd):
    held = 0.9 * vdd + 0.1 * pad
    levels = {"fpb": held, "fnb": pad}
    for bit in range(6):
        up = codes["pu"] >> bit & 1
        levels.update({f"pub{bit}": 0.0 if up else vdd, f"fp{bit}": held if up else pad,
                       f"fn{bit}": pad})
    return {f"{prefix}.{name}": value for name, value in levels.items()}


def line_state(ledger, corner, channel_file):
    vdd = corner.vdd
    shunt = 175.0 * corner.param("res_scale")
    leg = 1.0 / (1.0 / 50.0 - 1.0 / shunt)
    low = vdd * leg / (leg + shunt)
    dump = corner.path("blk_channel_dc.txt")
    deck = (sim.preamble(corner, "huadq channel DC state, nominal ends")
            + f".include {channel_file}\n"
            f"Vlow   low 0 {low:.6g}\nRdrv   low dq_tx 50\nXch    dq_tx dq_rx channel\n"
            f"Rodt   dq_rx vdd 50\nVdd    vdd 0 {vdd:g}\n"
            f".control\nop\nprint all > {dump}\nrusage all\n.endc\n.end\n")
    ledger.run("blk_channel_dc", deck)
    return read_state(dump, ("xch.",))[0]


def dq_state(ledger, corner, channel_file, codes, high):
    """Operating point of driver, channel and ODT with main held at the bit."""
    vdd = corner.vdd
    if high:
        guess = {}
        for name in line_state(ledger, corner, channel_file):
            guess[name] = vdd
    else:
        guess = line_state(ledger, corner, channel_file)
    main = vdd if high else 0.0
    guess.update({"xdrv.mainb": vdd - main, "xdrv.mainf": main, "xdrv.posta": vdd,
                  "xdrv.postf": 0.0, "xdrv.postb": vdd, "xdrv.sel0b": vdd, "xdrv.or12": vdd,
                  "xdrv.sel0": 0.0, "xdrv.sel2b": vdd, "xdrv.and12": 0.0, "xdrv.sel2": 0.0})
    for leg in ("xleg0", "xleg1", "xleg2", "xlegs"):
        guess.update(leg_levels(f"xdrv.{leg}", codes, guess["dq_tx"], vdd, high))
    guess.update(odt_levels("xodt.xlegs", codes, guess["dq_rx"], vdd))

    pu, pd = rails(codes["pu"], 6), rails(codes["pd"], 6)
    name = "blk_dq_ones" if high else "blk_dq_zeros"
    dump = corner.path(name + ".txt")
    text = sim.preamble(corner, f"huadq DQ DC state, long run of {'ones' if high else 'zeros'}",
                        INCLUDES)
    # The nodes between off devices float at -40 C, with main high at ff
    # and with main low at ss, so both states take the 1 Gohm shunts of
    # the transient that starts from them.
    text += f".include {channel_file}\n.options klu rshunt=1e9\n"
    text += "\n".join([f"Vdd     vdd 0 {vdd:g}",
                       f"Vmain   main 0 {main:g}",
                       f"Xdrv    main 0 0 0 {pu} {pd} dq_tx vdd 0 drv",
                       f"Cpadt   dq_tx 0 {PAD_CAP:g}",
                       "Xch     dq_tx dq_rx channel",
                       f"Cpadr   dq_rx 0 {PAD_CAP:g}",
                       f"Xodt    {pu} dq_rx vdd 0 odt"]) + "\n"
    settings = [f"v({node})={value:.6g}" for node, value in sorted(guess.items())]
    text += "\n".join(wrapped(".nodeset", settings)) + "\n"
    text += f".control\nop\nprint all > {dump}\nrusage all\n.endc\n.end\n"
    ledger.run(name, text)
    return read_state(dump, ("xch.", "xdrv.", "xodt."))


def dq_start(ledger, corner, channel_file, codes):
    voltages, currents = dq_state(ledger, corner, channel_file, codes, False)

    start_file = corner.path("blk_channel_start.sp")
    with open(channel_file) as source, open(start_file, "w") as target:
        for line in source:
            words = line.split()
            if words and words[0][0] in "Ll" and words[0].lower() in currents:
                line = f"{line.rstrip()} ic={currents[words[0].lower()]:.6e}\n"
            target.write(line)
    settings = [f"v({name})={value:.6g}" for name, value in sorted(voltages.items())
                if "#" not in name]
    return start_file, wrapped(".ic", settings), voltages["dq_rx"]


def dq_deck(corner, start_file, start_lines, far_level, codes, slicer_offsets, bits, stop,
            wave):
    vdd = corner.vdd
    # The kit clock buffers and flip-flops come up on their own ramped
    # supply, because from zero at full supply they stop the run at ff
    # and -40 C with a time step too small. Everything they drive starts
    # preset, so the ramp reaches no node of the line.
    lines = [f"Vdd     vdd 0 {vdd:g}",
             f"Vbench  vdd_bench 0 PWL(0 0 {RAMP:g} {vdd:g})",
             "", "* Quarter-rate clocks"]
    for phase in range(4):
        delay = CLOCK_START + phase * UI
        lines += [f"Vck{phase}    ck{phase} 0 PULSE(0 {vdd:g} {delay:.6g} {EDGE:g} {EDGE:g} "
                  f"{CYCLE / 2 - EDGE:.6g} {CYCLE:.6g})",
                  f"Xckd{phase}   0 vdd_bench ck{phase} ckd{phase} BUFx4_ASAP7_75t_L",
                  f"Cckd{phase}   ckd{phase} 0 {{wire_cap}}"]

    lines += ["", "* Data flip-flops, fed inverted because only QN is out",
              "Xckf    0 vdd_bench ck0 ckf BUFx4_ASAP7_75t_L",
              "Cckf    ckf 0 {wire_cap}"]
    padded = bits + [0] * (-len(bits) % 4)
    for way, stream in enumerate(prbs.lanes(padded)):
        wave_text = prbs.pwl([1 - bit for bit in stream], CLOCK_START - CYCLE / 2, CYCLE,
                             EDGE, vdd)
        lines += [f"Vdn{way}    dn{way} 0 PWL({wave_text})",
                  f"Xffd{way}   0 vdd_bench ckf dn{way} d{way} DFFHQNx1_ASAP7_75t_L"]

    # The slicer clocks are held low, because a clocked slicer kicks
    # dq_rx at every edge whatever the data, and that kick is no part of
    # the pulse.
    pu, pd = rails(codes["pu"], 6), rails(codes["pd"], 6)
    lines += ["", "* Serialiser, driver and pad",
              "Xser    d0 d1 d2 d3 ckd0 ckd1 ckd2 ckd3 main post vdd 0 ser4to1",
              f"Xdrv    main post 0 0 {pu} {pd} dq_tx vdd 0 drv",
              f"Cpadt   dq_tx 0 {PAD_CAP:g}",
              "", "* Channel, pad, ODT and slicers",
              "Xch     dq_tx dq_rx channel",
              f"Cpadr   dq_rx 0 {PAD_CAP:g}",
              f"Xodt    {pu} dq_rx vdd 0 odt",
              f"Xvref   {rails(VREF_START, 6)} vref vdd 0 vref_dac"]
    for slicer in range(SLICERS):
        lines.append(f"Xsl{slicer}    dq_rx vref 0 q{slicer} qb{slicer} vdd 0 strongarm "
                     f"vos={slicer_offsets[(0, slicer)]:.6g}")

    # The decoupling capacitor of the DAC would take tens of nanoseconds
    # to charge, so it starts at its ladder level.
    text = sim.preamble(corner, "huadq DQ pulse response", INCLUDES)
    text += f".include {start_file}\n.options klu abstol=1e-10 rshunt=1e9\n\n"
    text += "\n".join(lines) + "\n\n"
    text += "\n".join(start_lines) + "\n"
    text += "\n".join(wrapped(".ic", serialiser_rest(vdd, "xser"))) + "\n"
    rest = []
    for slicer in range(SLICERS):
        rest += slicer_rest(vdd, f"xsl{slicer}", f"q{slicer}", f"qb{slicer}", far_level)
    text += "\n".join(wrapped(".ic", rest)) + "\n"
    text += f".ic v(vref)={ladder_level(vdd, VREF_START):.6g}\n"
    text += f".tran {STEP_MARK} {stop:.6g} 0 {STEP_MARK} uic\n"
    text += wave_control(wave, ["v(dq_rx)", "v(dq_tx)", "v(main)", "v(post)"]) + ".end\n"
    return text


# Started from zero, each retime latch comes up holding a 1 and the first
# three windows send it, so every latch starts holding a 0.
def serialiser_rest(vdd, prefix):
    settings = []
    for way in range(4):
        for latch, output in ((f"sample{way}", f"sample{way}_q"), (f"retime{way}", f"q{way}")):
            settings += [f"v({prefix}.{latch}_m)=0", f"v({prefix}.{latch}_mb)={vdd:g}",
                         f"v({prefix}.{latch}_s)={vdd:g}", f"v({prefix}.{output})=0"]
    for path in ("main", "post"):
        settings += [f"v({prefix}.{path}_b{way})={vdd:g}" for way in range(4)]
        settings += [f"v({prefix}.{path}_merge)=0", f"v({prefix}.{path}_mid)={vdd:g}",
                     f"v({path})=0"]
    return settings


def launch_time():
    return CLOCK_START + CYCLE


def pulse_response(ledger, corner, channel_file, flight, codes, slicer_offsets):
    start_file, start_lines, far_level = dq_start(ledger, corner, channel_file, codes)
    ones = dq_state(ledger, corner, channel_file, codes, True)[0]["dq_rx"]
    bits = [1] + [0] * int(math.ceil(flight / UI + PULSE_TAIL + 2))
    stop = launch_time() + flight + PULSE_TAIL * UI
    wave = corner.path("blk_pulse_wave.txt")
    ledger.transient("pulse", "blk_pulse",
                     dq_deck(corner, start_file, start_lines, far_level, codes, slicer_offsets,
                             bits, stop, wave), FINE_STEPS)
    columns = sim.read_columns(wave)
    time = [moment - launch_time() for moment in columns["time"]]
    figures = pulse_figures(time, columns["v(dq_rx)"], columns["v(main)"], corner.vdd, flight)
    if abs(figures["low"] - far_level) > 1e-3:
        raise MeasureError(f"the run settles {1e3 * (figures['low'] - far_level):.2f} mV away "
                           "from its DC state of zeros")
    figures["high"] = ones
    return figures


def pulse_figures(time, far, main, vdd, flight):
    """Pulse table, levels and checks from a run with one 1 at t = 0."""
    # Serialiser output: exactly the one bit
    for moment, value in zip(time, main):
        if moment > -CYCLE + RAMP and not -0.5 * UI < moment < 2.5 * UI and value > vdd / 2:
            raise MeasureError(f"the serialiser sent a 1 at {moment * 1e12:.0f} ps "
                               "outside the test bit")
    high_main = [moment for moment, value in zip(time, main) if value > vdd / 2]
    if not high_main:
        raise MeasureError("the test bit never left the serialiser")

    # Peak and the level ahead of it
    after = [(value, moment) for moment, value in zip(time, far) if moment >= flight]
    if not after:
        raise MeasureError("the run ends before the flight time")
    peak_value, peak = max(after)
    low = mean_between(time, far, peak - 3 * UI, peak - 2 * UI)
    if peak_value - low < 0.02:
        raise MeasureError(f"pulse peak only {1e3 * (peak_value - low):.1f} mV over the low level")
    end = time[-1]
    if end < flight + 12 * UI:
        raise MeasureError("the run ends before flight + 12 UI")

    # Nothing of the bit can reach the far end before the flight time, so
    # the table is held at zero there.
    grid = [-UI + index * GRID for index in range(int(round((end + UI) / GRID)) + 1)]
    pulse = [value - low if moment >= flight else 0.0
             for moment, value in zip(grid, resample(time, far, -UI, end))]

    # Sum of the table at the peak phase, short of high - low by the tail
    # that lies beyond the run
    swing = 0.0
    for index in range(-int(peak // UI) - 2, int((end - peak) // UI) + 2):
        moment = peak + index * UI
        if grid[0] <= moment <= grid[-1]:
            swing += interpolate(grid, pulse, moment)
    return {"grid": grid, "pulse": pulse, "low": low, "high": low + swing, "sum": swing,
            "peak": peak, "peak_v": peak_value - low,
            "tail_v": pulse[-1],
            "lead_v": max(abs(value - low) for moment, value in zip(time, far)
                          if flight - 2 * UI <= moment < flight)}


def step_response(grid, pulse):
    """Response to a long run of ones starting at t = 0, from the pulse."""
    step = []
    for index in range(len(grid)):
        total, back = 0.0, index
        while back >= 0:
            total += pulse[back]
            back -= int(round(UI / GRID))
        step.append(total)
    return step


# ----------------------------------------------------------------------
# Vref DAC
# ----------------------------------------------------------------------
# The levels come from operating points of the DAC with its switch tree.
# The tree nodes are preset to the tap each one reaches, because without
# that the operating point falls back to gmin stepping and costs about
# two CPU seconds a code. Eight DACs a deck (OP_GROUP).


def dac_nodes(vdd, code, prefix):
    nodes = {f"{prefix}.tap{tap}": ladder_level(vdd, tap) for tap in range(64)}
    current = [ladder_level(vdd, tap) for tap in range(64)]
    for level in range(6):
        bit = code >> level & 1
        current = [current[2 * index + bit] for index in range(len(current) // 2)]
        if level < 5:
            for index, value in enumerate(current):
                nodes[f"{prefix}.node{level + 1}_{index}"] = value
    for bit in range(6):
        nodes[f"{prefix}.v{bit}b"] = 0.0 if code >> bit & 1 else vdd
    return nodes, current[0]


def dac_levels(ledger, corner):
    vdd = corner.vdd
    levels = []
    for first in range(0, 64, OP_GROUP):
        codes = range(first, first + OP_GROUP)
        lines = [f"Vdd     vdd 0 {vdd:g}"]
        settings = []
        for code in codes:
            lines.append(f"Xdac{code}  {rails(code, 6)} vref{code} vdd 0 vref_dac")
            nodes, level = dac_nodes(vdd, code, f"xdac{code}")
            settings += [f"v({name})={value:.6g}" for name, value in nodes.items()]
            settings.append(f"v(vref{code})={level:.6g}")
        text = sim.preamble(corner, f"huadq Vref DAC levels, codes {first} to {first + 7}")
        text += ".options klu\n" + "\n".join(lines) + "\n"
        text += "\n".join(wrapped(".nodeset", settings)) + "\n"
        text += ".control\nop\n" + "".join(f"print v(vref{code})\n" for code in codes)
        text += "rusage all\n.endc\n.end\n"
        name = f"blk_dac_dc_{first}"
        levels += printed_levels(ledger.run(name, text), "vref", codes, name)
    reversals = sum(1 for low, high in zip(levels, levels[1:]) if high <= low)
    if reversals:
        raise MeasureError(f"the DAC levels fall {reversals} times with rising code")
    return levels


# One DAC with four slicers on vref. The code steps in bit 0 alone, so a
# single kit buffer drives the pin that moves and the others are static
# register levels. The slicer clocks are held low so that the run can
# take 80 ps steps while the output settles. The device nodes behind vref
# start from zero and pull it about 10 mV low at first. That error decays
# through the same RC as the step, so the sum is still one exponential
# towards the new level and the fit is unchanged. The ladder's source
# resistance differs along the range, so the step is run at both ends
# and in the middle, and the model is given the slowest.
def dac_step(ledger, corner, levels, before, after):
    vdd = corner.vdd
    if before ^ after != 1:
        raise sim.SimError("the DAC step must change bit 0 alone")
    start, end = (vdd if before & 1 else 0.0), (vdd if after & 1 else 0.0)
    pins = ["v0"] + rails(before, 6).split()[1:]
    lines = [f"Vdd     vdd 0 {vdd:g}",
             f"Vin     in 0 {(levels[before] + levels[after]) / 2:.6g}",
             f"Vc0     c0 0 PWL(0 {start:g} {DAC_LEAD:g} {start:g} {DAC_LEAD + EDGE:g} {end:g})",
             "Xbuf0   0 vdd c0 v0 BUFx2_ASAP7_75t_L",
             "Cv0     v0 0 {wire_cap}",
             f"Xdac    {' '.join(pins)} vref vdd 0 vref_dac"]
    for slicer in range(SLICERS):
        lines.append(f"Xsl{slicer}    in vref 0 q{slicer} qb{slicer} vdd 0 strongarm")
    nodes, level = dac_nodes(vdd, before, "xdac")
    settings = [f"v({name})={value:.6g}" for name, value in nodes.items()]
    settings += [f"v(vref)={levels[before]:.6g}", f"v(v0)={start:g}"]
    for slicer in range(SLICERS):
        settings += slicer_rest(vdd, f"xsl{slicer}", f"q{slicer}", f"qb{slicer}",
                                levels[before])
    name = f"blk_dac_step_{before}"
    wave = corner.path(name + ".txt")
    text = sim.preamble(corner, f"huadq Vref DAC step, code {before} to {after}")
    text += ".options klu\n" + "\n".join(lines) + "\n"
    text += "\n".join(wrapped(".ic", settings)) + "\n"
    text += f".tran {EDGE / 4:g} {DAC_LEAD + DAC_SPAN:.6g} 0 {STEP_MARK} uic\n"
    text += wave_control(wave, ["v(vref)"]) + ".end\n"
    ledger.transient("dac_step", name, text, DAC_STEPS)
    columns = sim.read_columns(wave)
    return exponential_tau(columns["time"], columns["v(vref)"], levels[after],
                           DAC_LEAD + 0.2e-9)


def dac_figures(taus):
    """Summary entries: the slowest step as dac_tau_s, then each step's own."""
    if not taus:
        raise MeasureError("no DAC step was measured")
    figures = {"dac_tau_s": max(taus.values())}
    for (before, after), tau in sorted(taus.items()):
        figures[f"dac_tau_{before}_{after}_s"] = tau
    return figures


# ----------------------------------------------------------------------
# Strobe delay line and split
# ----------------------------------------------------------------------
# All table codes run in one deck, each line fed by its own kit buffer
# from one 1010 source and loaded by a copy of the lane's true and
# complement split. The split's outputs carry the first two stages of the
# strobe driver, its only load on them.

def split_lines(index):
    name = f"{index}"
    return [f"Nsti{name}  sbar{name} out{name} vss vss nmos_lvt l=20n nfin=2",
            f"Nstp{name}  sbar{name} out{name} vdd vdd pmos_lvt l=20n nfin=2",
            f"Nscn{name}  spass{name} vdd out{name} vss nmos_lvt l=20n nfin=2",
            f"Nscp{name}  spass{name} vss out{name} vdd pmos_lvt l=20n nfin=2",
            f"Nkn1{name}  sbar{name} spass{name} vss vss nmos_lvt l=20n nfin=1",
            f"Nkp1{name}  sbar{name} spass{name} vdd vdd pmos_lvt l=20n nfin=1",
            f"Nkn2{name}  spass{name} sbar{name} vss vss nmos_lvt l=20n nfin=1",
            f"Nkp2{name}  spass{name} sbar{name} vdd vdd pmos_lvt l=20n nfin=1",
            f"Nton{name}  strue{name} sbar{name} vss vss nmos_lvt l=20n nfin=4",
            f"Ntop{name}  strue{name} sbar{name} vdd vdd pmos_lvt l=20n nfin=4",
            f"Ncon{name}  scomp{name} spass{name} vss vss nmos_lvt l=20n nfin=4",
            f"Ncop{name}  scomp{name} spass{name} vdd vdd pmos_lvt l=20n nfin=4"] + \
        [line for side in ("strue", "scomp") for line in (
            f"Nm1n{side}{name} mb{side}{name} {side}{name} vss vss nmos_lvt l=20n nfin=2",
            f"Nm1p{side}{name} mb{side}{name} {side}{name} vdd vdd pmos_lvt l=20n nfin=2",
            f"Nm2n{side}{name} mf{side}{name} mb{side}{name} vss vss nmos_lvt l=20n nfin=8",
            f"Nm2p{side}{name} mf{side}{name} mb{side}{name} vdd vdd pmos_lvt l=20n nfin=9",
            f"Cmb{side}{name} mb{side}{name} 0 {{wire_cap}}",
            f"Cmf{side}{name} mf{side}{name} 0 {{wire_cap}}")] + \
        [f"C{node}{name} {node}{name} 0 {{wire_cap}}" for node in ("sbar", "spass", "strue", "scomp")]


def delay_deck(corner, wave, codes, stop):
    vdd = corner.vdd
    lines = ["Vdd     vdd 0 {:g}".format(vdd), "Vss     vss 0 0",
             f"Vsrc    src 0 PULSE(0 {vdd:g} {DELAY_LAUNCH:g} {EDGE:g} {EDGE:g} "
             f"{UI - EDGE:.6g} {2 * UI:.6g})"]
    settings = []
    for index, code in enumerate(codes):
        lines += ["", f"* code {code}",
                  f"Xsrc{index}   0 vdd src in{index} BUFx2_ASAP7_75t_L",
                  f"Cin{index}    in{index} 0 {{wire_cap}}"]
        lines += [f"Vdl{index}_{bit} dl{index}_{bit} 0 {vdd if code >> bit & 1 else 0:g}"
                  for bit in range(7)]
        lines.append(f"Xline{index}  in{index} out{index} "
                     + " ".join(f"dl{index}_{bit}" for bit in range(7)) + " vdd 0 dly_line")
        lines += split_lines(index)

        # The kit buffer's operating point does not converge at every
        # corner, so the line and split start settled for a low input,
        # every one of its 33 stage nodes included.
        settings += [f"v(xline{index}.x{stage})={vdd if stage % 2 == 0 else 0:g}"
                     for stage in range(33)]
        settings += [f"v(xline{index}.dlb{bit})={0 if code >> bit & 1 else vdd:g}"
                     for bit in range(7)]
        settings += [f"v(out{index})=0", f"v(sbar{index})={vdd:g}", f"v(spass{index})=0",
                     f"v(strue{index})=0", f"v(scomp{index})={vdd:g}",
                     f"v(mbstrue{index})={vdd:g}", f"v(mfstrue{index})=0",
                     f"v(mbscomp{index})=0", f"v(mfscomp{index})={vdd:g}"]
    vectors = [f"v(in{index})" for index in range(len(codes))]
    vectors += [f"v(out{index})" for index in range(len(codes))]
    vectors += ["v(strue0)", "v(scomp0)"]
    title = ", ".join(str(code) for code in codes)
    text = sim.preamble(corner, f"huadq strobe delay line at code {title}")
    text += ".options klu rshunt=1e9\n" + "\n".join(lines) + "\n"
    text += "\n".join(wrapped(".ic", settings)) + "\n"
    text += f".tran {STEP_MARK} {stop:.6g} 0 {STEP_MARK} uic\n"
    text += wave_control(wave, vectors) + ".end\n"
    return text


def edge_delay(time, source, target, level, number, rising, same=True):
    """Delay of edge number (0 first) of source to the matching edge of target."""
    inputs = sim.crossings(time, source, level, rising)
    outputs = sim.crossings(time, target, level, rising if same else not rising)
    if len(inputs) <= number or len(outputs) <= number:
        raise MeasureError(f"fewer than {number + 1} edges in a delay run")
    delay = outputs[number] - inputs[number]
    if delay <= 0:
        raise MeasureError("an output edge comes before its input edge")
    return delay


def edge_time(time, values, level, number, rising):
    edges = sim.crossings(time, values, level, rising)
    if len(edges) <= number:
        raise MeasureError(f"fewer than {number + 1} edges in a delay run")
    return edges[number]


# Each table code runs in its own deck, the longest first, and the deck
# stops DELAY_TAIL after the last edge it is expected to measure. The
# first expects it by DELAY_SPAN, and each later one where the last two
# codes' edges point. A deck that misses an edge runs again to the last
# edge of the code above it, since a line's delay never falls with code,
# and then over the whole span.
def delay_code(ledger, corner, code, stops):
    name = f"blk_delay_{code}"
    wave = corner.path(name + ".txt")
    level = corner.vdd / 2
    for attempt, stop in enumerate(stops):
        ledger.transient("delay", name, delay_deck(corner, wave, (code,), stop), FINE_STEPS)
        columns = sim.read_columns(wave)
        time, line = columns["time"], columns["v(out0)"]
        try:
            ends = [edge_time(time, line, level, DELAY_PULSE, rising) for rising in (True, False)]
            if code == 0:
                ends += [edge_time(time, columns[f"v({side}0)"], level, DELAY_PULSE, rising)
                         for side in ("strue", "scomp") for rising in (True, False)]
            return columns, max(ends)
        except MeasureError as error:
            if attempt + 1 == len(stops):
                raise MeasureError(f"delay line at code {code}: {error}") from None
            name = f"blk_delay_{code}_again{attempt + 1}"


def delay_stops(ends, code):
    """Stop times to try for code, from (code, last edge) of the longer codes run so far."""
    whole = DELAY_LAUNCH + DELAY_STOP
    if not ends:
        return [DELAY_LAUNCH + DELAY_SPAN, whole]
    if len(ends) == 1:
        return [ends[-1][1] + DELAY_TAIL, whole]
    (upper, upper_end), (lower, lower_end) = ends[-2:]
    slope = (upper_end - lower_end) / (upper - lower)
    return [lower_end - slope * (lower - code) + DELAY_TAIL, lower_end + DELAY_TAIL, whole]


def delays(ledger, corner):
    level = corner.vdd / 2
    found, runs, ends = {}, {}, []
    for code in sorted(TABLE_CODES, reverse=True):
        runs[code], last = delay_code(ledger, corner, code, delay_stops(ends, code))
        ends.append((code, last))
        time, source, line = (runs[code][name] for name in ("time", "v(in0)", "v(out0)"))
        rise = edge_delay(time, source, line, level, DELAY_PULSE, True)
        fall = edge_delay(time, source, line, level, DELAY_PULSE, False)
        found[code] = (rise + fall) / 2
    measured = [(code, found[code]) for code in TABLE_CODES]
    table = []
    for code in range(128):
        for (low, low_delay), (high, high_delay) in zip(measured, measured[1:]):
            if low <= code <= high:
                table.append(low_delay + (high_delay - low_delay) * (code - low) / (high - low))
                break
    if any(later <= earlier for earlier, later in zip(table, table[1:])):
        raise MeasureError("the delay table is not monotonic")

    # Extra delay of the strobe path over the DQ path at code 0, from the
    # line input to each driver input. strue has the polarity of the
    # line input and scomp the opposite one.
    columns = runs[0]
    time, source = columns["time"], columns["v(in0)"]
    lags = {}
    for side, same in (("t", True), ("c", False)):
        target = columns[f"v(s{'true' if side == 't' else 'comp'}0)"]
        for rising in (True, False):
            output_rising = rising if same else not rising
            lags[(side, output_rising)] = edge_delay(time, source, target, level,
                                                     DELAY_PULSE, rising, same)
    return table, measured, lags


# ----------------------------------------------------------------------
# Slicer decks
# ----------------------------------------------------------------------
# Each slicer has its own input node behind the far-end source impedance
# and pad, its own vref node behind the DAC's output resistance and
# decoupling capacitor, and its own kit inverter on the clock, like the
# divider's phase buffer. A kit inverter on q stands for the capture
# flip-flop's D input, which is a single inverter's gate.

def slicer_deck(corner, title, keys, slicer_offsets, vref, dac_ohm, inputs, levels0, stop):
    vdd = corner.vdd
    lines = [f"Vdd     vdd 0 {vdd:g}",
             f"Vck     ck 0 PWL(0 {vdd:g} {CLOCK_RISE - EDGE / 2:.6g} {vdd:g} "
             f"{CLOCK_RISE + EDGE / 2:.6g} 0)",
             f"Vref    rsrc 0 {vref:.6g}"]
    settings = []
    for index, key in enumerate(keys):
        lines += ["", f"* DQ {key[0]} slicer {key[1]}",
                  f"Vin{index}   isrc{index} 0 {inputs[index]}",
                  f"Rin{index}   isrc{index} inp{index} {FAR_OHM:g}",
                  f"Cin{index}   inp{index} 0 {PAD_CAP:g}",
                  f"Rref{index}  rsrc vref{index} {dac_ohm:.6g}",
                  f"Cref{index}  vref{index} 0 {DECOUPLE:g}",
                  f"Xck{index}   0 vdd ck clk{index} INVx1_ASAP7_75t_L",
                  f"Xsl{index}   inp{index} vref{index} clk{index} q{index} qb{index} vdd 0 "
                  f"strongarm vos={slicer_offsets[key]:.6g}",
                  f"Xd{index}    0 vdd q{index} d{index} INVx1_ASAP7_75t_L"]
        settings += [f"v(vref{index})={vref:.6g}", f"v(inp{index})={levels0[index]:.6g}",
                     f"v(clk{index})=0", f"v(d{index})={vdd:g}"]
        settings += slicer_rest(vdd, f"xsl{index}", f"q{index}", f"qb{index}", vref)
    text = sim.preamble(corner, title)
    text += ".options klu abstol=1e-10\n" + "\n".join(lines) + "\n"
    text += "\n".join(wrapped(".ic", settings)) + "\n"
    text += f".tran {STEP_MARK} {stop:.6g} 0 {STEP_MARK} uic\n"
    read = CLOCK_RISE + DECIDE
    for index in range(len(keys)):
        text += f".meas tran q{index} FIND v(q{index}) AT={read:.6g}\n"
        text += (f".meas tran tc{index} WHEN v(clk{index})={vdd / 2:.6g} RISE=1 "
                 f"TD={CLOCK_RISE - EDGE:.6g}\n")
        text += f".meas tran vi{index} FIND v(inp{index}) AT={CLOCK_RISE - 10e-12:.6g}\n"
        text += f".meas tran vr{index} FIND v(vref{index}) AT={CLOCK_RISE - 10e-12:.6g}\n"
    return text + ".end\n"


# A slicer started from zero draws several femtocoulombs from its inputs
# while its nodes charge, which moves a vref node behind the DAC's
# resistance by millivolts for nanoseconds. Its nodes therefore start
# precharged, as they are with the clock low.
def slicer_rest(vdd, prefix, output, inverse, common):
    names = {"xp": vdd, "xn": vdd, "dp": vdd, "dn": vdd, "dpb": 0.0, "dnb": 0.0,
             "setb": vdd, "rstb": vdd, "sets": 0.0, "rsts": 0.0,
             "tail": max(0.0, common - 0.25)}
    settings = [f"v({prefix}.{name})={value:.6g}" for name, value in names.items()]
    return settings + [f"v({output})=0", f"v({inverse})={vdd:g}"]


def slicer_keys():
    return [(dq, slicer) for dq in range(DQ_COUNT) for slicer in range(SLICERS)]


# The slicers share only ideal sources, so a deck carries just the
# slicers whose search is still open.
def open_searches(searches, limit, what):
    keys = [key for key, search in searches.items() if not search.done()]
    if keys and limit <= 0:
        raise MeasureError(f"{what}: {len(keys)} searches still open after {SEARCH_RUNS} runs")
    return keys


def trip_runs(ledger, corner, slicer_offsets, vref, dac_ohm, searches, drift, first):
    """Runs of the trip decks until every search has closed."""
    run = first
    while True:
        keys = open_searches(searches, SEARCH_RUNS - run, "trip points")
        if not keys:
            return run
        levels = [vref + drift[key] + searches[key].probe() for key in keys]
        deck = slicer_deck(corner, f"huadq slicer trip points, step {run}", keys,
                           slicer_offsets, vref, dac_ohm, [f"{level:.7g}" for level in levels],
                           levels, CLOCK_RISE + DECIDE + 10e-12)
        log = ledger.transient("trip", f"blk_trip_{run}", deck)
        expected = [f"{kind}{index}" for kind in ("q", "vi", "vr") for index in range(len(keys))]
        values = sim.measures(log, expected)
        for index, key in enumerate(keys):
            difference = values[f"vi{index}"] - values[f"vr{index}"]
            drift[key] = values[f"vr{index}"] - vref
            searches[key].record(difference, decision(values[f"q{index}"], corner.vdd,
                                                      searches[key].label))
        run += 1


# The search runs on the measured input difference just ahead of the
# clock edge, and each input is set against the vref node of its own last
# run, so whatever vref has drifted by then is taken out. The trip lies
# near the slicer's own offset by design. The slicers of the lowest and
# highest offset walk out from half a grid step below it, and the line
# through their trips gives every other slicer a start half a grid step
# below its own expected trip, so that most close with one probe on either
# side of it. Their first inputs take the mean drift of the two.
def trip_points(ledger, corner, slicer_offsets, vref, dac_ohm):
    def search(key, start):
        return Search(slicer_offsets[key] - TRIP_SPAN, slicer_offsets[key] + TRIP_SPAN,
                      TRIP_GRID, f"trip of DQ {key[0]} slicer {key[1]}", start=start)

    keys = slicer_keys()
    leads = (min(keys, key=slicer_offsets.get), max(keys, key=slicer_offsets.get))
    searches = {key: search(key, slicer_offsets[key] - TRIP_GRID / 2) for key in leads}
    drift = {key: 0.0 for key in leads}
    run = trip_runs(ledger, corner, slicer_offsets, vref, dac_ohm, searches, drift, 0)

    low, high = ((slicer_offsets[key], searches[key].result()) for key in leads)
    gain = (high[1] - low[1]) / (high[0] - low[0])
    shift = sum(drift.values()) / len(drift)
    for key in keys:
        if key not in searches:
            expected = low[1] + gain * (slicer_offsets[key] - low[0])
            searches[key] = search(key, expected - TRIP_GRID / 2)
            drift[key] = shift
    trip_runs(ledger, corner, slicer_offsets, vref, dac_ohm, searches, drift, run)
    return ({key: searches[key].result() for key in keys},
            {key: vref + drift[key] for key in keys})


# The far-end edge is the step response from the pulse run, scaled to
# the full swing and centred on the slicer's own trip level, so the edge
# time is where the input crosses that level. The source leads by the
# pad's RC so that the node, not the source, crosses on time.
def edge_points(shape, centre, swing, crossing, rising):
    times, fractions = shape
    lead = FAR_OHM * PAD_CAP
    points = []
    for moment, fraction in zip(times, fractions):
        value = fraction if rising else 1.0 - fraction
        points.append((crossing + moment - lead, centre + swing * (value - 0.5)))
    first = points[0][1]
    return [(0.0, first)] + [point for point in points if point[0] > 0]


def edge_shape(grid, step):
    final = step[-1]
    if final <= 0:
        raise MeasureError("the step response never rises")
    half = next((grid[index] for index in range(len(step)) if step[index] >= final / 2), None)
    if half is None:
        raise MeasureError("the step response never reaches half its swing")
    # Every PWL point is a time step breakpoint in all 32 sources at once,
    # so the edge is given every 10 ps and only where it moves.
    times, fractions = [], []
    for index in range(0, len(grid), 10):
        moment = grid[index] - half
        if -EDGE_LEAD <= moment <= EDGE_TAIL:
            times.append(moment)
            fractions.append(min(1.0, max(0.0, step[index] / final)))
    return times, fractions


# The kit inverter on the clock can cross its midpoint for a moment at the
# uic start, so its edge is looked for only from shortly before the clock
# source falls, and an edge far from it fails the run.
def clock_edge(moment, label):
    if not CLOCK_RISE - EDGE < moment < CLOCK_RISE + 4 * EDGE:
        raise MeasureError(f"{label}: slicer clock edge at {moment * 1e12:.2f} ps")
    return moment


def aperture_runs(ledger, corner, slicer_offsets, trips, vref_nodes, vref, dac_ohm, shape,
                  swing, searches, clock_edges, label, first):
    """Runs of the aperture decks until every search has closed."""
    stop = CLOCK_RISE + DECIDE + 10e-12
    run = first
    while True:
        keys = open_searches(searches, SEARCH_RUNS - run, "apertures")
        if not keys:
            return run
        probes = [searches[key].probe() for key in keys]
        inputs, levels0 = [], []
        for key, probe in zip(keys, probes):
            centre = vref_nodes[key] + trips[key]
            points = edge_points(shape, centre, swing, CLOCK_RISE + probe, True)
            inputs.append(f"PWL({pwl_text(points)})")
            levels0.append(points[0][1])
        deck = slicer_deck(corner, f"huadq slicer apertures, {label} step {run}", keys,
                           slicer_offsets, vref, dac_ohm, inputs, levels0, stop)
        log = ledger.transient("aperture", f"blk_aperture_{label}_{run}", deck)
        expected = [f"{kind}{index}" for kind in ("q", "tc", "vr") for index in range(len(keys))]
        values = sim.measures(log, expected)
        for index, (key, probe) in enumerate(zip(keys, probes)):
            clock_edges.setdefault(key, clock_edge(values[f"tc{index}"], searches[key].label))
            # A rising edge read as 1 came before the sampling instant, so
            # the search is told the edge was early.
            sampled = decision(values[f"q{index}"], corner.vdd, searches[key].label)
            searches[key].record(probe, None if sampled is None else not sampled)
        run += 1


# Every input edge is centred on its slicer's own trip level, so the
# slicers share one aperture within the resolution. The first slicer is
# bisected over the whole range, and the others walk out from the low
# end of its final bracket, which their first two probes then check.
def apertures(ledger, corner, slicer_offsets, trips, vref_nodes, vref, dac_ohm, shape, swing):
    keys = slicer_keys()
    label = "rise"
    searches = {keys[0]: Search(APERTURE[0], APERTURE[1], APERTURE_GRID,
                                f"aperture of DQ {keys[0][0]} slicer {keys[0][1]}")}
    clock_edges = {}
    run = aperture_runs(ledger, corner, slicer_offsets, trips, vref_nodes, vref, dac_ohm,
                        shape, swing, searches, clock_edges, label, 0)
    lead = searches[keys[0]]
    lead.result()
    for key in keys[1:]:
        searches[key] = Search(APERTURE[0], APERTURE[1], APERTURE_GRID,
                               f"aperture of DQ {key[0]} slicer {key[1]}", start=lead.low)
    aperture_runs(ledger, corner, slicer_offsets, trips, vref_nodes, vref, dac_ohm, shape,
                  swing, searches, clock_edges, label, run)
    return {key: CLOCK_RISE + searches[key].result() - clock_edges[key] for key in keys}


# ----------------------------------------------------------------------
# Strobe receiver and phases
# ----------------------------------------------------------------------
# The far-end strobe is built from the DQ pulse run: the same serialiser,
# driver and channel, with each strobe edge late by the line and split at
# code 0. Both lines carry 1010 from the serialiser onwards, true with
# the serialiser's polarity (1 in every even UI) and complement opposite.

def strobe_wave(grid, step, low, lags, side, start, span):
    history = int(math.ceil((grid[-1] - grid[0]) / UI)) + 2
    first = int(math.floor(start / UI)) - history
    first -= first % 2
    last = int(math.ceil((start + span) / UI)) + 1
    final = step[-1]

    def step_at(moment):
        if moment < grid[0]:
            return 0.0
        if moment > grid[-1]:
            return final
        return interpolate(grid, step, moment)

    points = []
    moment = start
    while moment <= start + span + 1e-15:
        total = low if side == "t" else low + final
        for edge in range(first, last + 1):
            high = (edge % 2 == 0) == (side == "t")
            lag = lags[(side, high)]
            total += (step_at(moment - edge * UI - lag) * (1 if high else -1))
        points.append((moment - start, total))
        moment += 6 * GRID
    return points


# Every PWL corner is a time step breakpoint, after which the step is cut
# to a tenth of the corner spacing, so the strobe run takes about 1 ps
# steps. The divider takes its state from the first strobe edges, and
# that state follows the time steps, so the corners stay in force up to
# STROBE_START and again through the phase window. In between, a
# behavioural source in series adds the rest of the strobe without
# breakpoints, and the run takes its 2 ps steps.
def strobe_source(name, points):
    points = [(float(f"{moment:.6g}"), float(f"{value:.6g}")) for moment, value in points]
    window = STROBE_SPAN - STROBE_WINDOW
    first = max(point for point in points if point[0] <= STROBE_START)
    last = min(point for point in points if point[0] >= window)
    slope = (last[1] - first[1]) / (last[0] - first[0])
    rest = [(moment, value - first[1] - slope * (moment - first[0]))
            for moment, value in points if first[0] < moment < last[0]]
    corners = [point for point in points if point[0] <= first[0] or point[0] >= last[0]]
    words = [f"{moment:.6g},{value:.6g}," for moment, value in
             [(0.0, 0.0), (first[0], 0.0)] + rest + [(last[0], 0.0)]]
    words.append(f"{2 * STROBE_SPAN:.6g},0)")
    return ([f"V{name}  {name}_pwl 0 PWL({pwl_text(corners)})"]
            + wrapped(f"B{name}  {name}_src {name}_pwl V=pwl(time,", words))


def strobe_deck(corner, receiver, slicer_offsets, wave_points, static_level, vref, dac_ohm,
                wave):
    vdd = corner.vdd
    lead = FAR_OHM * PAD_CAP
    lines = [f"Vdd     vdd 0 PWL(0 0 {RAMP:g} {vdd:g})",
             f"Iref    0 iref PWL(0 0 {RAMP:g} {IREF:g})",
             "Rref    0 iref 100Meg"]
    for side, name in (("t", "dqs_t"), ("c", "dqs_c")):
        shifted = [(max(0.0, moment - lead), value) for moment, value in wave_points[side]]
        cleaned = [shifted[0]] + [point for previous, point in zip(shifted, shifted[1:])
                                  if point[0] > previous[0]]
        lines += strobe_source(name, cleaned)
        lines += [f"R{name}  {name}_src {name} {FAR_OHM:g}",
                  f"C{name}  {name} 0 {PAD_CAP:g}"]
    lines += ["Xsrx    dqs_t dqs_c iref sout soutb vdd 0 strobe_rx "
              f"vos={receiver:.6g}",
              "Xdiv    sout soutb ph0 ph1 ph2 ph3 vdd 0 div2",
              "Xtree   ph0 ph1 ph2 ph3 sck0 sck1 sck2 sck3 vdd 0 phase_tree",
              f"Vdq     dq_src 0 {static_level:.6g}",
              f"Rdq     dq_src dq_rx {FAR_OHM:g}",
              f"Cdq     dq_rx 0 {PAD_CAP:g}",
              f"Vvref   vref_src 0 {vref:.6g}",
              f"Rvref   vref_src vref {dac_ohm:.6g}",
              f"Cvref   vref 0 {DECOUPLE:g}"]
    # Slicers, capture and retiming on the tree's leaf, as in the lane
    for phase in range(4):
        lines += [f"Xsl{phase}    dq_rx vref sck{phase} q{phase} qb{phase} vdd 0 strongarm "
                  f"vos={slicer_offsets[(0, phase)]:.6g}",
                  f"Xcap{phase}   0 vdd sck{(phase + 2) % 4} q{phase} cap{phase} "
                  "DFFHQNx1_ASAP7_75t_L",
                  f"Ccap{phase}   cap{phase} 0 {{wire_cap}}"]
    lines += [f"Xret{phase}   0 vdd sck1 cap{phase} rx{phase} DFFHQNx1_ASAP7_75t_L"
              for phase in range(3)]
    lines += ["Xret3   0 vdd cap3 rx3 INVx1_ASAP7_75t_L"]
    lines += [f"Crx{phase}    rx{phase} 0 {{wire_cap}}" for phase in range(4)]
    text = sim.preamble(corner, "huadq strobe receiver and phases")
    text += ".options klu abstol=1e-10\n" + "\n".join(lines) + "\n"
    text += f".ic v(vref)={vref:.6g}\n"
    text += f".tran {STEP_MARK} {STROBE_SPAN:.6g} 0 {STEP_MARK} uic\n"
    text += wave_control(wave, [f"v({name}{phase})" for name in ("ph", "sck") for phase in range(4)]
                         + ["v(dqs_t)", "v(dqs_c)"])
    return text + ".end\n"


def phase_instants(time, phases, level, window_start, start):
    """Rising crossing of each phase in the pulse frame, folded into one cycle."""
    instants = []
    for index, values in enumerate(phases):
        edges = [edge for edge in sim.crossings(time, values, level, True)
                 if edge >= window_start]
        if len(edges) < 2:
            raise MeasureError(f"ph{index} rose {len(edges)} times in the phase window")
        periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
        if any(abs(period - CYCLE) > STROBE_DRIFT for period in periods):
            raise MeasureError(f"ph{index} period is not settled to one cycle "
                               f"({', '.join(f'{p * 1e12:.2f}' for p in periods)} ps)")
        instants.append((edges[-1] + start) % CYCLE)
    return instants


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no {name} in the strobe run's waveform")
    return columns[name]


def edge_times(time, values, vdd, window_start, rising):
    """10 to 90% times of every whole edge of one direction that starts after window_start."""
    first, last = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    starts = [edge for edge in sim.crossings(time, values, first, rising) if edge >= window_start]
    ends = sim.crossings(time, values, last, rising)
    durations = []
    for index, start in enumerate(starts):
        end = next((moment for moment in ends if moment > start), None)
        if end is None:
            break
        if index + 1 < len(starts) and starts[index + 1] < end:
            raise MeasureError("an edge turns back before it reaches 90%")
        durations.append(end - start)
    if not durations:
        raise MeasureError(f"no whole {'rising' if rising else 'falling'} edge in the window")
    return durations


# The delay runs from each rising divider output to the next rising leaf
# of the same phase. A leaf of the wrong polarity rises more than half a
# cycle later, which is taken as a fault and not as a long delay.
def tree_timing(columns, vdd, window_start):
    time = column(columns, "time")
    delays, rises, falls = [], [], []
    for phase in range(4):
        source = column(columns, f"v(ph{phase})")
        leaf = column(columns, f"v(sck{phase})")
        inputs = [edge for edge in sim.crossings(time, source, vdd / 2, True)
                  if edge >= window_start]
        outputs = sim.crossings(time, leaf, vdd / 2, True)
        measured = []
        for moment in inputs:
            following = next((edge for edge in outputs if edge > moment), None)
            if following is not None:
                measured.append(following - moment)
        if not measured:
            raise MeasureError(f"sck{phase} never rises after ph{phase} in the window")
        if max(measured) > CYCLE / 2:
            raise MeasureError(f"sck{phase} rises {max(measured) * 1e12:.1f} ps after ph{phase}, "
                               "more than half a cycle")
        delays.append(max(measured))
        rises.append(max(edge_times(time, leaf, vdd, window_start, True)))
        falls.append(max(edge_times(time, leaf, vdd, window_start, False)))
    return {"delays": delays, "delay": max(delays), "rise": max(rises), "fall": max(falls),
            "edge": max(max(rises), max(falls))}


# The slicers and flip-flops of DQ 0 sit on the phase tree's leaf, so the
# phase instants are taken there.
def strobe_phases(ledger, corner, receiver, slicer_offsets, grid, step, low, high, lags,
                  vref, dac_ohm):
    start = 0.0
    points = {side: strobe_wave(grid, step, low, lags, side, start, STROBE_SPAN)
              for side in ("t", "c")}
    wave = corner.path("blk_strobe.txt")
    ledger.transient("strobe", "blk_strobe",
                     strobe_deck(corner, receiver, slicer_offsets, points, high, vref, dac_ohm,
                                 wave), FINE_STEPS)
    columns = sim.read_columns(wave)
    leaves = [column(columns, f"v(sck{phase})") for phase in range(4)]
    instants = phase_instants(columns["time"], leaves, corner.vdd / 2,
                              STROBE_SPAN - STROBE_WINDOW, start)
    return instants, tree_timing(columns, corner.vdd, STROBE_SPAN - STROBE_WINDOW)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def write_rows(path, header, rows):
    with open(path, "w") as handle:
        handle.write(f"# {header}\n")
        for row in rows:
            handle.write(" ".join(row) + "\n")


def write_tables(folder, summary, pulse, delay_table, levels, slicer_rows, zq_rows):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "summary.txt"), "w") as handle:
        handle.write("# name = number, SI units\n")
        for name, value in summary.items():
            handle.write(f"{name} = {value:.9g}\n")
    write_rows(os.path.join(folder, "pulse.txt"), "time_s v_v",
               [(f"{moment:.6e}", f"{value:.6e}") for moment, value in pulse])
    write_rows(os.path.join(folder, "delay.txt"), "code delay_s",
               [(str(code), f"{delay:.6e}") for code, delay in enumerate(delay_table)])
    write_rows(os.path.join(folder, "vref.txt"), "code level_v",
               [(str(code), f"{level:.7g}") for code, level in enumerate(levels)])
    write_rows(os.path.join(folder, "slicers.txt"), "dq slicer offset_v instant_s",
               [(str(dq), str(slicer), f"{offset:.6e}", f"{instant:.6e}")
                for dq, slicer, offset, instant in slicer_rows])
    write_rows(os.path.join(folder, "zq.txt"), "step code node_v",
               [(str(step), str(code), f"{node:.7g}") for step, code, node in zq_rows])


# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------
# The runs go side by side, one ngspice a worker and one run folder a
# job, and a job starts once the runs it takes values from are done.
# Every deck is the serial run's but for its folder, so the tables are
# the same. The ZQ and pulse chain is the longest, so the comparator, DAC
# and delay line run beside it, and the slicer and strobe runs follow it.

WORKERS = 3


def place(corner, name):
    """A copy of corner whose runs go to their own folder."""
    job = copy.copy(corner)
    job.dir = corner.path(f"blk_{name}")
    os.makedirs(job.dir, exist_ok=True)
    return job


def dq_chain(ledger, corner, channel_file, flight, slicer_offsets, comparator):
    zq_result = zq_tables(ledger, corner, comparator)
    codes = {"pu": zq_result["pu"], "pd": zq_result["pd"]}
    pulse = pulse_response(ledger, corner, channel_file, flight, codes, slicer_offsets)
    return zq_result, pulse


def dac_chain(ledger, corner):
    levels = dac_levels(ledger, corner)
    dac_taus = {pair: dac_step(ledger, corner, levels, *pair) for pair in DAC_TAU_STEPS}
    return levels, dac_taus


def slicer_chain(ledger, corner, slicer_offsets, middle, dac_ohm, shape, swing):
    trips, vref_nodes = trip_points(ledger, corner, slicer_offsets, middle, dac_ohm)
    aperture = apertures(ledger, corner, slicer_offsets, trips, vref_nodes, middle, dac_ohm,
                         shape, swing)
    return trips, aperture


def run(corner, folder, workers=None):
    ledger = Ledger(corner)
    slicer_offsets, receiver = offsets(corner)
    channel_file, flight = channel(corner)

    def job(name):
        folder = place(corner, name)
        return ledger.at(folder), folder

    workers = workers or sim.workers(WORKERS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        # ZQ, DQ pulse, Vref DAC and delay line
        comparator = pool.submit(zq_comparator, *job("zq_comparator"))
        pulse_job = pool.submit(dq_chain, *job("dq"), channel_file, flight, slicer_offsets,
                                comparator.result)
        delay = pool.submit(delays, *job("delay"))
        dac = pool.submit(dac_chain, *job("dac"))

        zq_result, pulse = pulse_job.result()
        step = step_response(pulse["grid"], pulse["pulse"])
        swing = pulse["high"] - pulse["low"]
        middle = (pulse["high"] + pulse["low"]) / 2
        levels, dac_taus = dac.result()
        dac_summary = dac_figures(dac_taus)

        # The slicer decks hold vref at the eye middle, near code 32, so
        # they take the output resistance of the mid-range step.
        dac_ohm = dac_taus[DAC_MID_STEP] / DECOUPLE

        # Slicers, strobe receiver and phases
        shape = edge_shape(pulse["grid"], step)
        slicers = pool.submit(slicer_chain, *job("slicers"), slicer_offsets, middle, dac_ohm,
                              shape, swing)
        delay_table, _, lags = delay.result()
        strobe = pool.submit(strobe_phases, *job("strobe"), receiver, slicer_offsets,
                             pulse["grid"], step, pulse["low"], pulse["high"], lags, middle,
                             dac_ohm)
        trips, aperture = slicers.result()
        phases, tree = strobe.result()

    slicer_rows = [(dq, slicer, trips[(dq, slicer)],
                    (phases[slicer] + aperture[(dq, slicer)]) % CYCLE)
                   for dq, slicer in slicer_keys()]

    summary = {
        "vdd_v": corner.vdd,
        "temp_c": corner.temp,
        "ui_s": UI,
        "channel_loss_db": corner.param("channel_loss_db"),
        "flight_time_s": flight,
        "high_v": pulse["high"],
        "low_v": pulse["low"],
        **dac_summary,
        "zq_ref_v": corner.vdd / 2,
        "zq_offset_v": zq_result["vos"],
        "zq_pu_code": zq_result["pu"],
        "zq_pd_code": zq_result["pd"],
        "zq_trip_normal_v": zq_result["trips"][0],
        "zq_trip_swapped_v": zq_result["trips"][1],
        "strobe_offset_v": receiver,
        "pulse_peak_v": pulse["peak_v"],
        "pulse_peak_time_s": pulse["peak"],
        "pulse_tail_v": pulse["tail_v"],
        "pulse_sum_v": pulse["sum"],
        "pulse_lead_v": pulse["lead_v"],
        "delay_code0_s": delay_table[0],
        "delay_range_s": delay_table[-1] - delay_table[0],
    }
    for (side, rising), lag in sorted(lags.items()):
        summary[f"strobe_lag_{side}_{'rise' if rising else 'fall'}_s"] = lag
    for phase, instant in enumerate(phases):
        summary[f"phase{phase}_s"] = instant
    for phase, delay in enumerate(tree["delays"]):
        summary[f"phase_tree_delay{phase}_s"] = delay
    summary["phase_tree_delay_s"] = tree["delay"]
    summary["phase_tree_rise_s"] = tree["rise"]
    summary["phase_tree_fall_s"] = tree["fall"]
    summary["phase_tree_edge_s"] = tree["edge"]
    for family, limit in sorted(ledger.limits.items()):
        summary[f"step_{family}_s"] = limit
    for name, seconds in sorted(ledger.cpu.items()):
        summary[f"cpu_{name.replace('blk_', '')}_s"] = seconds
    summary["cpu_s"] = ledger.total()

    write_tables(folder, summary, list(zip(pulse["grid"], pulse["pulse"])), delay_table,
                 levels, slicer_rows, zq_result["rows"])
    return summary


# ----------------------------------------------------------------------
# Self-test of the measuring functions
# ----------------------------------------------------------------------

def self_test():
    failures = []

    def check(name, condition):
        if not condition:
            failures.append(name)

    def expect_error(name, action):
        try:
            action()
        except (sim.SimError, ValueError):
            return
        failures.append(name)

    def close(search, flip, limit=40):
        probes = []
        while not search.done() and len(probes) < limit:
            probes.append(search.probe())
            search.record(probes[-1], probes[-1] > flip)
        return probes

    # Bisection on a known threshold, both signs, in nine probes
    for threshold in (3.37e-3, -7.81e-3):
        search = Search(-20e-3, 20e-3, TRIP_GRID, "known threshold")
        count = len(close(search, threshold))
        check(f"bisection {threshold:g}", abs(search.result() - threshold) < 0.05e-3
              and count == 9)
    for flip, side in ((-25e-3, "below"), (25e-3, "above")):
        search = Search(-20e-3, 20e-3, TRIP_GRID, "outside")
        close(search, flip)
        expect_error(f"bisection, flip {side} the range", search.result)

    # Walk from a start near the flip, on either side, and far from it
    for start, threshold, most in ((0.0, 0.03e-3, 2), (0.0, -0.05e-3, 2), (1e-3, -12.3e-3, 20),
                                   (-5e-3, 14.1e-3, 20)):
        search = Search(start - 20e-3, start + 20e-3, TRIP_GRID, "walk", start=start)
        count = len(close(search, threshold))
        check(f"walk {start:g} to {threshold:g}", abs(search.result() - threshold)
              <= TRIP_GRID / 2 + 1e-12 and count <= most)

    # A first probe that lands off its aim is probed again, from either side
    for miss, threshold in ((-0.19e-3, -0.004e-3), (0.23e-3, 0.05e-3)):
        search = Search(-20e-3, 20e-3, TRIP_GRID, "missed aim", start=0.0)
        count = 0
        while not search.done() and count < 40:
            value = search.probe() + (miss if count == 0 else 0.0)
            search.record(value, value > threshold)
            count += 1
        check(f"missed aim {miss:g}", count == 3
              and abs(search.result() - threshold) <= 0.625 * TRIP_GRID)

    # A walk from the centre ends in the bracket that bisection finds
    for threshold in (3.37e-3, -7.81e-3, 0.01e-3):
        walk = Search(-20e-3, 20e-3, TRIP_GRID, "walk", start=0.0)
        halves = Search(-20e-3, 20e-3, TRIP_GRID, "bisection")
        close(walk, threshold)
        close(halves, threshold)
        check(f"walk on the bisection grid {threshold:g}",
              abs(walk.result() - halves.result()) < 1e-12)

    for flip, side in ((-21e-3, "below"), (23e-3, "above")):
        search = Search(-20e-3, 20e-3, TRIP_GRID, "outside", start=0.0)
        count = len(close(search, flip))
        check(f"walk ends at the range, flip {side}", search.done() and count < 40)
        expect_error(f"walk, flip {side} the range", search.result)

    # Flip-time finder on a sampler with a known aperture: a rising edge
    # that crosses before the instant reads 1.
    for instant in (17.3e-12, -8.6e-12):
        search = Search(APERTURE[0], APERTURE[1], APERTURE_GRID, "known aperture")
        close(search, instant)
        check(f"aperture {instant:g}", abs(search.result() - instant) < 0.5e-12)

    # Edge placement: the node crosses the centre at the asked time
    times = [index * 1e-12 for index in range(-100, 201)]
    fractions = [min(1.0, max(0.0, 0.5 + moment / 100e-12)) for moment in times]
    points = edge_points((times, fractions), 0.55, 0.2, 300e-12, True)
    crossing = sim.crossings([p[0] for p in points], [p[1] for p in points], 0.55, True)
    check("edge crossing", len(crossing) == 1
          and abs(crossing[0] - (300e-12 - FAR_OHM * PAD_CAP)) < 1e-12)
    points = edge_points((times, fractions), 0.55, 0.2, 300e-12, False)
    check("falling edge", points[0][1] > 0.6 and points[-1][1] < 0.5)

    # Strobe source split: the corners and the behavioural rest add up to
    # the strobe, with no corner between the divider's start and the window
    moments = [index * 6e-12 for index in range(int(STROBE_SPAN / 6e-12) + 1)]
    strobe = [(moment, 0.57 + 0.05 * math.sin(2 * math.pi * moment / (2 * UI)))
              for moment in moments]
    lines = strobe_source("dqs_t", strobe)
    corners = [float(word) for word in lines[0].split("PWL(")[1].rstrip(")").split()]
    corners = list(zip(corners[0::2], corners[1::2]))
    rest = " ".join(lines[1:]).split("pwl(time,")[1].replace("+", " ").rstrip(")")
    rest = [float(word) for word in rest.replace(",", " ").split()]
    rest = list(zip(rest[0::2], rest[1::2]))

    def value_at(points, moment):
        return interpolate([point[0] for point in points], [point[1] for point in points], moment)

    check("strobe split adds up", all(
        abs(value_at(corners, moment) + value_at(rest, moment) - value) < 2e-6
        for moment, value in strobe))
    check("no corner inside the split", not any(
        STROBE_START < moment < STROBE_SPAN - STROBE_WINDOW - 6e-12 for moment, _ in corners))
    check("rest is zero outside the split", all(
        value_at(rest, moment) == 0.0 for moment in (0.0, 100e-12, STROBE_SPAN)))

    # Exponential fit with a known tau, rising and falling
    for tau, sign in ((4.2e-9, 1), (1.7e-9, -1)):
        time = [index * 20e-12 for index in range(1000)]
        values = [0.5 + sign * 2.7e-3 * (1 - math.exp(-moment / tau)) for moment in time]
        check(f"tau {tau:g}", abs(exponential_tau(time, values, 0.5 + sign * 2.7e-3, 0.0)
                                  / tau - 1) < 0.01)
    time = [index * 20e-12 for index in range(1000)]
    expect_error("no settling", lambda: exponential_tau(time, [0.5] * 1000, 0.51, 0.0))
    expect_error("settling away", lambda: exponential_tau(
        time, [0.5 + 1e-3 * math.exp(moment / 5e-9) for moment in time], 0.5, 0.0))

    # Slowest DAC step, in both orders
    for taus in ({(0, 1): 9.9e-9, (32, 33): 6.8e-9}, {(0, 1): 6.8e-9, (32, 33): 9.9e-9}):
        figures = dac_figures(taus)
        check("slowest DAC step", figures["dac_tau_s"] == 9.9e-9
              and figures["dac_tau_0_1_s"] == taus[(0, 1)]
              and figures["dac_tau_32_33_s"] == taus[(32, 33)])
    expect_error("no DAC step", lambda: dac_figures({}))

    # Pulse figures from a known pulse: triangle of 0.1 V over 2 UI
    flight = 10 * UI
    grid = [-4 * UI + index * GRID for index in range(int(28 * UI / GRID))]

    def shape(moment):
        return max(0.0, 0.1 * (1 - abs(moment - flight - 2 * UI) / UI))

    far = [0.45 + shape(moment) for moment in grid]
    main = [0.7 if 0 <= moment < UI else 0.0 for moment in grid]
    figures = pulse_figures(grid, far, main, 0.7, flight)
    check("low level", abs(figures["low"] - 0.45) < 1e-6)
    check("pulse peak", abs(figures["peak_v"] - 0.1) < 1e-4
          and abs(figures["peak"] - flight - 2 * UI) < 2e-12)
    check("ones level", abs(figures["high"] - 0.55) < 1e-3)
    step = step_response(figures["grid"], figures["pulse"])
    check("step", abs(step[-1] - 0.1) < 1e-3)
    stray = [0.7 if 0 <= moment < UI or 5 * UI <= moment < 6 * UI else 0.0 for moment in grid]
    expect_error("stray serialiser bit", lambda: pulse_figures(grid, far, stray, 0.7, flight))
    expect_error("no pulse", lambda: pulse_figures(grid, [0.45] * len(grid), main, 0.7, flight))

    # Delay of a known edge, and a missing one
    time = [index * 1e-12 for index in range(1000)]
    source = [0.7 if 100e-12 <= moment < 225e-12 or 350e-12 <= moment < 475e-12 else 0.0
              for moment in time]
    target = [0.7 if 160e-12 <= moment < 290e-12 or 410e-12 <= moment < 540e-12 else 0.0
              for moment in time]
    check("delay rise", abs(edge_delay(time, source, target, 0.35, 1, True) - 60e-12) < 2e-12)
    check("delay fall", abs(edge_delay(time, source, target, 0.35, 1, False) - 65e-12) < 2e-12)

    # Stops of the delay decks, longest code first
    whole = DELAY_LAUNCH + DELAY_STOP
    check("first delay stop", delay_stops([], 127) == [DELAY_LAUNCH + DELAY_SPAN, whole])
    check("second delay stop", delay_stops([(127, 960e-12)], 112) == [990e-12, whole])
    stops = delay_stops([(127, 960e-12), (112, 915e-12)], 96)
    check("extrapolated delay stop", abs(stops[0] - 897e-12) < 1e-15
          and abs(stops[1] - 945e-12) < 1e-15 and stops[2] == whole)
    expect_error("missing edge", lambda: edge_delay(time, source, [0.0] * 1000, 0.35, 0, True))

    # Phase crossings folded into one cycle
    time = [index * 1e-12 for index in range(3000)]

    def clock(moment, delay):
        position = (moment - delay) % CYCLE
        if position < CYCLE / 2:
            distance = min(position, CYCLE / 2 - position)
        else:
            distance = -min(position - CYCLE / 2, CYCLE - position)
        return 0.7 * min(1.0, max(0.0, 0.5 + distance / 10e-12))

    phases = [[clock(moment, 30e-12 + k * UI) for moment in time] for k in range(4)]
    found = phase_instants(time, phases, 0.35, 1000e-12, 0.0)
    check("phases", all(abs(value - (30e-12 + k * UI)) < 2e-12 for k, value in enumerate(found)))
    expect_error("dead phase", lambda: phase_instants(time, phases[:3] + [[0.0] * 3000],
                                                      0.35, 1000e-12, 0.0))

    # Tree delay and leaf edge on trapezoid clocks of known edges
    time = [index * 0.5e-12 for index in range(6000)]

    def trapezoid(moment, delay, rise, fall):
        position = (moment - delay) % CYCLE
        if position < rise:
            return 0.7 * position / rise
        if position < CYCLE / 2:
            return 0.7
        if position < CYCLE / 2 + fall:
            return 0.7 * (1 - (position - CYCLE / 2) / fall)
        return 0.0

    def tree_columns(delays, rise, fall, invert=False):
        columns = {"time": time}
        for phase in range(4):
            start = 20e-12 + phase * UI
            columns[f"v(ph{phase})"] = [trapezoid(moment, start, 5e-12, 5e-12) for moment in time]
            leaf = [trapezoid(moment, start + delays[phase], rise, fall) for moment in time]
            columns[f"v(sck{phase})"] = [0.7 - value for value in leaf] if invert else leaf
        return columns

    # A ramp of 30 ps has a 10 to 90% time of 24 ps, and its 50% point is
    # 15 ps after its start.
    for rise, fall in ((30e-12, 20e-12), (20e-12, 30e-12)):
        found = tree_timing(tree_columns([80e-12, 80e-12, 95e-12, 80e-12], rise, fall),
                            0.7, 1000e-12)
        check(f"leaf edge {rise:g} {fall:g}", abs(found["edge"] - 24e-12) < 0.5e-12
              and abs(found["rise"] - 0.8 * rise) < 0.5e-12
              and abs(found["fall"] - 0.8 * fall) < 0.5e-12)
        check(f"worst tree delay {rise:g}", abs(found["delay"] - (95e-12 + rise / 2 - 2.5e-12))
              < 0.5e-12 and abs(found["delays"][0] - (80e-12 + rise / 2 - 2.5e-12)) < 0.5e-12)
    found = tree_timing(tree_columns([60e-12, 110e-12, 60e-12, 60e-12], 25e-12, 25e-12),
                        0.7, 1000e-12)
    check("worst delay on ph1", abs(found["delay"] - 120e-12) < 0.5e-12
          and found["delays"].index(found["delay"]) == 1)
    expect_error("inverted leaf", lambda: tree_timing(
        tree_columns([80e-12] * 4, 25e-12, 25e-12, invert=True), 0.7, 1000e-12))
    columns = tree_columns([80e-12] * 4, 25e-12, 25e-12)
    del columns["v(sck2)"]
    expect_error("missing leaf", lambda: tree_timing(columns, 0.7, 1000e-12))
    columns = tree_columns([80e-12] * 4, 25e-12, 25e-12)
    columns["v(sck3)"] = [0.0] * len(time)
    expect_error("dead leaf", lambda: tree_timing(columns, 0.7, 1000e-12))

    # Slicer clock edge
    check("clock edge", clock_edge(CLOCK_RISE + 7e-12, "test") == CLOCK_RISE + 7e-12)
    expect_error("clock edge at the start", lambda: clock_edge(1.7e-14, "test"))
    expect_error("clock edge late", lambda: clock_edge(CLOCK_RISE + 200e-12, "test"))

    # Decisions
    check("decision high", decision(0.69, 0.7, "test") == 1)
    check("decision low", decision(0.01, 0.7, "test") == 0)
    check("unresolved", decision(0.36, 0.7, "test") is None)
    expect_error("not a number", lambda: decision(float("nan"), 0.7, "test"))
    search = Search(-20e-3, 20e-3, TRIP_GRID, "unresolved")
    search.record(search.probe(), 1)
    search.record(search.probe(), None)
    search.record(search.probe(), 0)
    check("unresolved ends the search", abs(search.result() + 10e-3) < 1e-9 and search.done())

    # Garbled wave file
    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"blocks_self_test_{os.getpid()}.txt")
    with open(path, "w") as handle:
        handle.write("time v(dq_rx)\n0 0.45\n1e-12 0.45 0.1\n")
    expect_error("garbled wave", lambda: sim.read_columns(path))
    with open(path, "w") as handle:
        handle.write("time v(dq_rx)\n0 0.45\n1e-12 nonsense\n")
    expect_error("garbled number", lambda: sim.read_columns(path))
    os.remove(path)

    # Job folders and shared books
    class Folder:
        def __init__(self, folder):
            self.dir = folder

        def path(self, name):
            return os.path.join(self.dir, name)

    base = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"blocks_self_test_{os.getpid()}")
    outer = Folder(base)
    ledger = Ledger(outer)
    first, second = place(outer, "dq"), place(outer, "dac")
    check("job folders apart", first.dir != second.dir and os.path.isdir(first.dir)
          and os.path.dirname(first.dir) == base and outer.dir == base)
    view = ledger.at(first)
    view.add("blk_trip_3", 2.0)
    ledger.at(second).add("blk_trip_4", 1.5)
    view.levels["trip"] = 1
    check("books shared", ledger.cpu == {"blk_trip": 3.5} and ledger.levels == {"trip": 1}
          and ledger.corner is outer and view.corner is first)
    for folder in (first.dir, second.dir, base):
        os.rmdir(folder)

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
        summary = run(corner, corner.path("blocks"))
    except (sim.SimError, OSError, ValueError, KeyError, IndexError) as error:
        sim.fail(str(error))
    for name, value in summary.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
