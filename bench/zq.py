# ======================================================================
# zq.py : ZQ calibration from DC sweeps and comparator trips
# ======================================================================

import math
import os
import random
import subprocess
import sys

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

SETTLED = 0.05e-3


def comparator_offset(corner):
    return random.Random(COMPARATOR_SEED).gauss(0.0, corner.param("offset_sigma"))


# zq_search exit status of a trip below code 0 and of one past code 63
BELOW_RANGE = 3
TIMED_OUT = 4


class SearchError(sim.SimError):
    def __init__(self, message, status):
        super().__init__(message)
        self.status = status


# ----------------------------------------------------------------------
# Replica sweeps
# ----------------------------------------------------------------------
# bench/zq_sweep.sp steps the replica through its codes and reads the
# swept node three times in each slot, and the early and final reads
# must agree within SETTLED. After each code edge the node settles with
# a time constant that grows with the wire load, so a sweep with a code
# still moving is run again with a slot found from that code's three
# reads. The reads are equally spaced, which the fit needs.

SWEEP_DECK    = os.path.join(sim.ROOT, "bench", "zq_sweep.sp")
SWEEP_SLOT    = 200e-12
SWEEP_LONGEST = 1e-9
SWEEP_LEAD    = 200e-12
SWEEP_RAMP    = 50e-12
SWEEP_EDGE    = 20e-12
SWEEP_STEP    = 2e-12
SWEEP_READS   = (0.6, 0.775, 0.95)
SWEEP_TRIES   = 3
SLOT_GRID     = 50e-12
READ_FLOOR    = 0.5e-6            # five steps of a printed read


def sweep_params(corner, step, held_code, slot):
    values = [("sweep_pd", int(step == "pd")),
              ("held_code", held_code),
              ("slot", slot),
              ("lead", SWEEP_LEAD),
              ("ramp", SWEEP_RAMP),
              ("edge", SWEEP_EDGE),
              ("tstep", SWEEP_STEP),
              ("zq_ohm", ZQ_RESISTOR),
              ("read_early", SWEEP_READS[0]),
              ("read_middle", SWEEP_READS[1]),
              ("read_final", SWEEP_READS[2])]
    text = sim.preamble(corner, "zq_sweep.param, written by bench/zq.py for bench/zq_sweep.sp")
    return text + "".join(f".param {name:<12} = {value:g}\n" for name, value in values)


def sweep_reads(log, node):
    """(early, middle, final) read of node at each code."""
    kinds = "emf"
    values = sim.measures(log, [f"{node}_{kind}{code}" for code in range(CODES) for kind in kinds])
    reads = []
    for code in range(CODES):
        read = tuple(values[f"{node}_{kind}{code}"] for kind in kinds)
        if not all(math.isfinite(value) for value in read):
            raise sim.SimError(f"a read of {node} at code {code} is not a number")
        reads.append(read)
    return reads


def moving_codes(reads):
    return [code for code, (early, _, final) in enumerate(reads)
            if abs(final - early) > SETTLED]


def settling_tau(read, slot):
    """Time constant of one exponential through the three reads, or None."""
    early, middle, final = read
    first, second = middle - early, final - middle
    if abs(second) < READ_FLOOR or first * second <= 0 or abs(second) >= abs(first):
        return None
    return (SWEEP_READS[1] - SWEEP_READS[0]) * slot / math.log(first / second)


def longer_slot(reads, slot):
    """Slot at which every moving code is expected to move half of SETTLED."""
    early, _, final = SWEEP_READS
    span = final - early
    length = slot
    for code in moving_codes(reads):
        tau = settling_tau(reads[code], slot)
        if tau is None:
            length = max(length, 2 * slot)
            continue
        change = abs(reads[code][2] - reads[code][0])

        # The code edge sits at a fixed time into the slot, so the early
        # read gains early * (trial - slot) of settling.
        def expected(trial):
            return (change * math.exp(-early * (trial - slot) / tau)
                    * (1 - math.exp(-span * trial / tau)) / (1 - math.exp(-span * slot / tau)))

        trial = slot
        while expected(trial) > SETTLED / 2 and trial < SWEEP_LONGEST:
            trial += SLOT_GRID
        length = max(length, trial)
    return SLOT_GRID * math.ceil(length / SLOT_GRID - 1e-6)


def replica_sweep(corner, name, step, held_code=0, run_file=sim.run_file):
    """Final read of the swept node at each code, and the slot used."""
    node = "zq" if step == "pu" else "mid"
    folder = corner.path(name)
    os.makedirs(folder, exist_ok=True)
    slot = SWEEP_SLOT
    for attempt in range(SWEEP_TRIES):
        with open(os.path.join(folder, "zq_sweep.param"), "w") as handle:
            handle.write(sweep_params(corner, step, held_code, slot))
        log = run_file(name, SWEEP_DECK, folder,
                       os.path.join(folder, f"slot_{1e12 * slot:.0f}ps.log"))
        reads = sweep_reads(log, node)
        moving = moving_codes(reads)
        if not moving:
            return [final for _, _, final in reads], slot

        worst = max(moving, key=lambda code: abs(reads[code][2] - reads[code][0]))
        change = reads[worst][2] - reads[worst][0]
        tau = settling_tau(reads[worst], slot)
        settling = "no single time constant" if tau is None else f"time constant {1e12 * tau:.1f} ps"
        message = (f"{name}: code {worst} still moving ({1e3 * change:.3f} mV) in a "
                   f"{1e12 * slot:.0f} ps slot, {settling}")
        if attempt + 1 == SWEEP_TRIES:
            raise sim.SimError(f"{message}, after {SWEEP_TRIES} runs")
        slot = longer_slot(reads, slot)
        print(f"{message}, run again at {1e12 * slot:.0f} ps", file=sys.stderr)


# The comparator reference is an unloaded divider at exactly VDDQ/2.
def from_reference(corner, nodes):
    return [node - corner.vdd / 2 for node in nodes]


# ----------------------------------------------------------------------
# Comparator trip points
# ----------------------------------------------------------------------
# Each comparator sees a staircase against VDDQ/2 from the same divider
# as in the calibration, in each orientation. normal has the staircase
# on inp and trips when V(node) - V(half) exceeds trip_normal; swapped
# has it on inn and trips when V(half) - V(node) exceeds trip_swapped.
# The staircase is centred on vos and moves while the clock is low, so
# every level has half a period to settle before its decision.

def _levels(span=STAIR_SPAN):
    count = int(round(2 * span / STAIR_STEP)) + 1
    return [-span + index * STAIR_STEP for index in range(count)]


def _decision_time(index):
    return LEAD + index * PERIOD


def _staircase(vdd, centre, sign, span):
    levels = _levels(span)
    points = [(0.0, vdd / 2 + sign * (centre + levels[0]))]
    for index in range(1, len(levels)):
        change = _decision_time(index - 1) + PERIOD / 2
        points.append((change, vdd / 2 + sign * (centre + levels[index - 1])))
        points.append((change + EDGE, vdd / 2 + sign * (centre + levels[index])))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def _trip_deck(corner, vos, span):
    vdd = corner.vdd
    count = len(_levels(span))
    stop = _decision_time(count - 1) + PERIOD
    lines = [f"Vdd vdd 0 {vdd}",
             f"Vckin ckin 0 PULSE(0 {vdd} {LEAD - PERIOD:.4g} 20p 20p {PERIOD / 2 - 20e-12:.4g} {PERIOD:.4g})",
             "Xckbuf 0 vdd ckin clk BUFx4_ASAP7_75t_L"]

    for polarity, sign in (("n", 1), ("s", -1)):
        inp, inn = (f"node_{polarity}", f"half_{polarity}")[::sign]
        lines += ["",
                  f"Vstair_{polarity} stair_{polarity} 0 PWL({_staircase(vdd, vos, sign, span)})",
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


class OutsideError(sim.SimError):
    pass


def trip_point(decisions, centre, label, span=STAIR_SPAN):
    """Midpoint between the last 0 and the first 1 of a rising staircase."""
    levels = _levels(span)
    if len(decisions) != len(levels):
        raise sim.SimError(f"{label}: {len(decisions)} decisions, expected {len(levels)}")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise OutsideError(f"{label}: trip outside +-{span * 1e3:g} mV of {centre * 1e3:.2f} mV "
                           f"(first decision {decisions[0]}, last {decisions[-1]})")
    flips = sum(1 for low, high in zip(decisions, decisions[1:]) if low != high)
    if flips != 1:
        raise sim.SimError(f"{label}: {flips} decision changes on the staircase, expected 1")
    first = decisions.index(1)
    return centre + (levels[first - 1] + levels[first]) / 2


def comparator_trips(corner, offsets, span=STAIR_SPAN, name="zq_trips"):
    """(trip_normal, trip_swapped) in volts for each offset."""
    count = len(_levels(span))
    trips = []
    for index, vos in enumerate(offsets):
        deck = sim.preamble(corner, f"ZQ comparator trip points, vos {vos * 1e3:.2f} mV")
        log = sim.run(corner, f"{name}_{index}", deck + _trip_deck(corner, vos, span))
        values = sim.measures(log, [f"q{p}_{s}" for p in "ns" for s in range(count)])
        pair = []
        for polarity in "ns":
            decisions = [int(values[f"q{polarity}_{step}"] > corner.vdd / 2) for step in range(count)]
            pair.append(trip_point(decisions, vos, f"comparator {polarity}, vos {vos * 1e3:.2f} mV",
                                   span))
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
        raise SearchError(f"{table}: {result.stdout.strip()}", result.returncode)
    values = sim.measures(result.stdout, ["trip_normal", "trip_swapped", "code"])
    return (int(values["trip_normal"]), int(values["trip_swapped"])), int(values["code"])


# ----------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------

def _step(corner, step, differences, trips, index):
    name = f"zq_{step}_{index}.table"
    return write_table(corner.path(name), decisions(step, differences, trips))


# A table that zq_search cannot read is a failed check, not a trip outside.
def _outside(table):
    try:
        search(table)
    except SearchError as error:
        if error.status not in (BELOW_RANGE, TIMED_OUT):
            raise sim.SimError(f"range check: {error}") from None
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

    pu_nodes, _ = replica_sweep(corner, "zq_pu_sweep", "pu")
    pu_sweep = from_reference(corner, pu_nodes)
    pu_tables = [_step(corner, "pu", pu_sweep, pair, index) for index, pair in enumerate(trips)]
    pu_trips, pu = search(pu_tables[0])
    pd_nodes, _ = replica_sweep(corner, "zq_pd_sweep", "pd", pu)
    pd_sweep = from_reference(corner, pd_nodes)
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
