# ======================================================================
# zq.py : ZQ calibration from DC sweeps and comparator trips
# ======================================================================

import os
import random
import subprocess

import sim

COMPARATOR_SEED = 5
CODES = 64
SEARCH = os.path.join(sim.ROOT, "build", "bin", "zq_search")

ZQ_RESISTOR = 600.0
NODE_SOURCE = 300.0

STAIR_STEP = 0.5e-3
STAIR_SPAN = 8e-3
PERIOD = 0.25e-9
LEAD = 1e-9
EDGE = 20e-12
MAX_STEP = 2e-12

SWEEP_SLOT = 200e-12
SWEEP_LEAD = 200e-12
SWEEP_MAX_STEP = 2e-12
SWEEP_RAMP = 50e-12
SETTLED = 0.05e-3


def comparator_offset(corner):
    return random.Random(COMPARATOR_SEED).gauss(0.0, corner.param("offset_sigma"))


class SearchError(sim.SimError):
    pass


# ----------------------------------------------------------------------
# Replica sweeps
# ----------------------------------------------------------------------
# The code pins are static register outputs, so rail-level sources hold
# them. An operating point of the replica takes seconds of gmin and
# source stepping at each code and often fails, so the codes are stepped
# instead in one transient from zero (uic). Each code is held long enough
# for zq and mid to settle, and the level is read twice to prove it. At a
# 5 ps step limit the run stopped near a code edge with a time step too
# small, so the limit is 2 ps. The precise ZQ resistor is the external
# part and is never scaled.

def _ramp(level):
    return f"PWL(0 0 {SWEEP_RAMP:g} {level:g})"


def _held(prefix, code, vdd):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {_ramp(vdd if (code >> bit) & 1 else 0)}" for bit in range(6)]


def _stepped(prefix, vdd):
    lines = []
    for bit in range(6):
        width = SWEEP_SLOT * (1 << bit)
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 PULSE(0 {vdd} {SWEEP_LEAD + width:.4g} 20p 20p "
                     f"{width - 20e-12:.4g} {2 * width:.4g})")
    return lines


def _sweep_deck(corner, step, held_code):
    vdd = corner.vdd
    node = "zq" if step == "pu" else "mid"
    lines = [f"Vdd vdd 0 {_ramp(vdd)}"]
    if step == "pu":
        lines += _stepped("pu", vdd) + _held("pd", 0, vdd)
    else:
        lines += _held("pu", held_code, vdd) + _stepped("pd", vdd)
    lines += ["Xreplica pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 zq mid vdd 0 zq_replica",
              f"Rzq zq 0 {ZQ_RESISTOR:g}",
              "Rhalfhi vdd half {10000*res_scale}",
              "Rhalflo half 0 {10000*res_scale}",
              ".options klu",
              f".tran {SWEEP_MAX_STEP:g} {SWEEP_LEAD + CODES * SWEEP_SLOT:.4g} 0 {SWEEP_MAX_STEP:g} uic"]
    for code in range(CODES):
        start = SWEEP_LEAD + code * SWEEP_SLOT
        for kind, fraction in (("d", 0.95), ("e", 0.6)):
            at = start + fraction * SWEEP_SLOT
            lines.append(f".meas tran {kind}{step}_{code} FIND v({node}) AT={at:.5g}")
            lines.append(f".meas tran {kind}half_{code} FIND v(half) AT={at:.5g}")
    return "\n".join(lines) + "\n.end\n"


def replica_sweep(corner, step, held_code=0):
    """V(zq) - V(half) against pu, or V(mid) - V(half) against pd at held_code."""
    name = f"zq_{step}_sweep" + ("" if step == "pu" else f"_pu{held_code}")
    deck = sim.preamble(corner, f"ZQ replica {step} sweep") + _sweep_deck(corner, step, held_code)
    log = sim.run(corner, name, deck)
    expected = [f"{kind}{signal}_{code}" for kind in "de" for signal in (step, "half") for code in range(CODES)]
    values = sim.measures(log, expected)
    differences = []
    for code in range(CODES):
        final = values[f"d{step}_{code}"] - values[f"dhalf_{code}"]
        early = values[f"e{step}_{code}"] - values[f"ehalf_{code}"]
        if abs(final - early) > SETTLED:
            raise sim.SimError(f"{name}: code {code} still moving ({1e3 * (final - early):.3f} mV)")
        differences.append(final)
    return differences


# ----------------------------------------------------------------------
# Comparator trip points
# ----------------------------------------------------------------------
# Each comparator sees a staircase against VDDQ/2 from the same divider
# as in the calibration, in each orientation. normal has the staircase
# on inp and trips when V(node) - V(half) exceeds trip_normal; swapped
# has it on inn and trips when V(half) - V(node) exceeds trip_swapped.
# The staircase is centred on vos and moves while the clock is low, so
# every level has half a period to settle before its decision.

def _levels():
    count = int(round(2 * STAIR_SPAN / STAIR_STEP)) + 1
    return [-STAIR_SPAN + index * STAIR_STEP for index in range(count)]


def _decision_time(index):
    return LEAD + index * PERIOD


def _staircase(vdd, centre, sign):
    levels = _levels()
    points = [(0.0, vdd / 2 + sign * (centre + levels[0]))]
    for index in range(1, len(levels)):
        change = _decision_time(index - 1) + PERIOD / 2
        points.append((change, vdd / 2 + sign * (centre + levels[index - 1])))
        points.append((change + EDGE, vdd / 2 + sign * (centre + levels[index])))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def _trip_deck(corner, vos):
    vdd = corner.vdd
    count = len(_levels())
    stop = _decision_time(count - 1) + PERIOD
    lines = [f"Vdd vdd 0 {vdd}",
             f"Vckin ckin 0 PULSE(0 {vdd} {LEAD - PERIOD:.4g} 20p 20p {PERIOD / 2 - 20e-12:.4g} {PERIOD:.4g})",
             "Xckbuf 0 vdd ckin clk BUFx4_ASAP7_75t_L"]

    for polarity, sign in (("n", 1), ("s", -1)):
        inp, inn = (f"node_{polarity}", f"half_{polarity}")[::sign]
        lines += ["",
                  f"Vstair_{polarity} stair_{polarity} 0 PWL({_staircase(vdd, vos, sign)})",
                  f"Rstair_{polarity} stair_{polarity} node_{polarity} {NODE_SOURCE:g}",
                  f"Cnode_{polarity} node_{polarity} 0 {{wire_cap}}",
                  f"Rhalfhi_{polarity} vdd half_{polarity} {{10000*res_scale}}",
                  f"Rhalflo_{polarity} half_{polarity} 0 {{10000*res_scale}}",
                  f"Chalf_{polarity} half_{polarity} 0 1p",
                  f"Xcmp_{polarity} {inp} {inn} clk q_{polarity} qb_{polarity} vdd 0 strongarm vos={vos:.6g}",
                  f"Xff_{polarity} 0 vdd clk q_{polarity} qff_{polarity} DFFHQNx1_ASAP7_75t_L"]

    # The latches defeat the operating point, so the run starts from zero
    # with uic. The 1 pF on each reference would take nanoseconds to
    # charge, so it starts at VDDQ/2. A 5 ps step limit stopped the run at
    # -40 C with a time step too small in the clock buffer.
    lines += ["", f".ic v(half_n)={vdd / 2:.6g} v(half_s)={vdd / 2:.6g}",
              ".options klu",
              f".tran {MAX_STEP:g} {stop:.4g} 0 {MAX_STEP:g} uic"]
    for polarity in "ns":
        for step in range(count):
            lines.append(f".meas tran q{polarity}_{step} FIND v(q_{polarity}) "
                         f"AT={_decision_time(step) + 0.9 * PERIOD:.5g}")
    return "\n".join(lines) + "\n.end\n"


def trip_point(decisions, centre, label):
    """Midpoint between the last 0 and the first 1 of a rising staircase."""
    levels = _levels()
    if len(decisions) != len(levels):
        raise sim.SimError(f"{label}: {len(decisions)} decisions, expected {len(levels)}")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise sim.SimError(f"{label}: trip outside +-{STAIR_SPAN * 1e3:g} mV of {centre * 1e3:.2f} mV "
                           f"(first decision {decisions[0]}, last {decisions[-1]})")
    flips = sum(1 for low, high in zip(decisions, decisions[1:]) if low != high)
    if flips != 1:
        raise sim.SimError(f"{label}: {flips} decision changes on the staircase, expected 1")
    first = decisions.index(1)
    return centre + (levels[first - 1] + levels[first]) / 2


def comparator_trips(corner, offsets):
    """(trip_normal, trip_swapped) in volts for each offset."""
    count = len(_levels())
    trips = []
    for index, vos in enumerate(offsets):
        deck = sim.preamble(corner, f"ZQ comparator trip points, vos {vos * 1e3:.2f} mV")
        log = sim.run(corner, f"zq_trips_{index}", deck + _trip_deck(corner, vos))
        values = sim.measures(log, [f"q{p}_{s}" for p in "ns" for s in range(count)])
        pair = []
        for polarity in "ns":
            decisions = [int(values[f"q{polarity}_{step}"] > corner.vdd / 2) for step in range(count)]
            pair.append(trip_point(decisions, vos, f"comparator {polarity}, vos {vos * 1e3:.2f} mV"))
        trips.append(tuple(pair))
    return trips


# ----------------------------------------------------------------------
# Decision tables
# ----------------------------------------------------------------------
# Both searches start from the same decision at code 0: normal at 0 and
# swapped at 1. On the pull-up step the zq node rises with the code and
# sits on inp of the normal comparator. On the pull-down step mid falls
# with the code, so it goes on inn of the normal comparator.

def decisions(step, differences, trips):
    trip_normal, trip_swapped = trips
    rows = []
    for difference in differences:
        if step == "pu":
            normal = int(difference > trip_normal)
            swapped = int(-difference > trip_swapped)
        else:
            normal = int(-difference > trip_swapped)
            swapped = int(difference > trip_normal)
        rows.append((normal, swapped))
    return rows


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("# code normal swapped\n")
        for code, (normal, swapped) in enumerate(rows):
            handle.write(f"{code} {normal} {swapped}\n")
    return path


def search(table):
    if not os.path.exists(SEARCH):
        raise sim.SimError(f"{SEARCH} is missing, run make tools")
    result = subprocess.run([SEARCH, table], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SearchError(f"{table}: {result.stdout.strip()}")
    values = sim.measures(result.stdout, ["trip_normal", "trip_swapped", "code"])
    return (int(values["trip_normal"]), int(values["trip_swapped"])), int(values["code"])


# ----------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------

def _step(corner, step, differences, trips, index):
    name = f"zq_{step}_{index}.table"
    return write_table(corner.path(name), decisions(step, differences, trips))


def calibrate(corner, vos):
    """Pull-up and pull-down codes, and the trip codes of each search."""
    trips = comparator_trips(corner, [vos])[0]
    pu_trips, pu = search(_step(corner, "pu", replica_sweep(corner, "pu"), trips, 0))
    pd_trips, pd = search(_step(corner, "pd", replica_sweep(corner, "pd", pu), trips, 0))
    return pu, pd, pu_trips, pd_trips


def _outside(table):
    try:
        search(table)
    except SearchError as error:
        failed = [line for line in str(error).splitlines() if "search" in line]
        return max(1, len(failed)), str(error)
    return 0, ""


def calibrate_checked(corner, vos, check_offsets):
    """Calibration at vos, with range checks at the other offsets.

    The pull-down checks run at the pull-up code found at vos. Returns the
    calibration, the count of trip codes outside 0..63 and the messages.
    """
    offsets = [vos] + list(check_offsets)
    trips = comparator_trips(corner, offsets)

    pu_sweep = replica_sweep(corner, "pu")
    pu_tables = [_step(corner, "pu", pu_sweep, pair, index) for index, pair in enumerate(trips)]
    pu_trips, pu = search(pu_tables[0])
    pd_sweep = replica_sweep(corner, "pd", pu)
    pd_tables = [_step(corner, "pd", pd_sweep, pair, index) for index, pair in enumerate(trips)]
    pd_trips, pd = search(pd_tables[0])

    outside = 0
    messages = []
    for table in pu_tables[1:] + pd_tables[1:]:
        count, message = _outside(table)
        outside += count
        if message:
            messages.append(message)
    return (pu, pd, pu_trips, pd_trips), outside, messages
