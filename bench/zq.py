# ======================================================================
# zq.py : ZQ calibration by two-polarity code searches
# ======================================================================

import os
import random
import subprocess

import sim

COMPARATOR_SEED = 5
SLOT = 0.25e-9
LEAD = 0.5e-9
MAX_STEP = 2e-12
CODES = 64
SEARCH = os.path.join(sim.ROOT, "build", "bin", "zq_search")


def comparator_offset(corner):
    return random.Random(COMPARATOR_SEED).gauss(0.0, corner.param("offset_sigma"))


# ----------------------------------------------------------------------
# Decision tables
# ----------------------------------------------------------------------
# Each comparator pair sees the node and VDDQ/2 once in each order, which
# is what the chopped comparator does on alternate decisions. The inputs
# are ordered so that both searches start from the same decision at
# code 0: normal starts at 0 and swapped at 1.

# The codes are driven by BUFx4. A BUFx2 on a code pin slowed the
# transient about sixfold at every code edge.

def _bits(name, code, vdd):
    lines = []
    for bit in range(6):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"V{name}{bit}in {name}{bit}in 0 {level}")
        lines.append(f"X{name}{bit}buf 0 vdd {name}{bit}in {name}{bit} BUFx4_ASAP7_75t_L")
    return lines


def _stepped(name, vdd):
    lines = []
    for bit in range(6):
        width = SLOT * (1 << bit)
        lines.append(f"V{name}{bit}in {name}{bit}in 0 PULSE(0 {vdd} {LEAD + width:.4g} 10p 10p "
                     f"{width - 10e-12:.4g} {2 * width:.4g})")
        lines.append(f"X{name}{bit}buf 0 vdd {name}{bit}in {name}{bit} BUFx4_ASAP7_75t_L")
    return lines


def _deck(corner, step, held_code, offsets):
    vdd = corner.vdd
    node, half_first = ("zq", False) if step == "pu" else ("mid", True)
    lines = [f"* zq {step} search"]
    lines += [f"Vdd vdd 0 {vdd}"]

    lines += ["", "* codes"]
    if step == "pu":
        lines += _stepped("pu", vdd) + _bits("pd", 0, vdd)
    else:
        lines += _bits("pu", held_code, vdd) + _stepped("pd", vdd)

    lines += ["", "* replica, precise ZQ resistor, VDDQ/2 reference",
              "Xreplica pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 zq mid vdd 0 zq_replica",
              "Rzq zq 0 600",
              "Rhalfhi vdd half {10000*res_scale}",
              "Rhalflo half 0 {10000*res_scale}",
              "Chalf half 0 1p",
              f".ic v(half)={vdd / 2:.6g}"]

    lines += ["", "* comparator clock, one decision a code",
              f"Vckin ckin 0 PULSE(0 {vdd} {0.4 * SLOT:.4g} 10p 10p {0.4 * SLOT:.4g} {SLOT:.4g})",
              "Xckbuf 0 vdd ckin clk BUFx4_ASAP7_75t_L"]

    lines += ["", "* comparators and capture flip-flops"]
    for index, vos in enumerate(offsets):
        for polarity in ("n", "s"):
            swapped = polarity == "s"
            first_is_half = half_first != swapped
            inp, inn = ("half", node) if first_is_half else (node, "half")
            q = f"q{polarity}{index}"
            lines.append(f"Xcmp{polarity}{index} {inp} {inn} clk {q} {q}b vdd 0 strongarm vos={vos:.6g}")
            lines.append(f"Xff{polarity}{index} 0 vdd clk {q} {q}ff DFFHQNx1_ASAP7_75t_L")

    # The kit cells and latches defeat the operating point (gmin and source
    # stepping both fail), so the run starts from zero with uic and the
    # lead-in lets every node settle before code 0. The reference starts
    # at VDDQ/2 because its 1 pF would otherwise take nanoseconds to charge.
    lines += ["", ".options klu", f".tran {MAX_STEP:g} {LEAD + CODES * SLOT:.4g} 0 {MAX_STEP:g} uic"]
    for index in range(len(offsets)):
        for polarity in ("n", "s"):
            for code in range(CODES):
                lines.append(f".meas tran d{polarity}{index}_{code} FIND v(q{polarity}{index}) "
                             f"AT={LEAD + (code + 0.95) * SLOT:.5g}")
    return "\n".join(lines) + "\n.end\n"


def decision_tables(corner, step, held_code, offsets):
    name = f"zq_{step}" + ("" if step == "pu" else f"_pu{held_code}")
    deck = sim.preamble(corner, f"ZQ {step} search")
    deck += _deck(corner, step, held_code, offsets)
    log = sim.run(corner, name, deck)
    expected = [f"d{p}{i}_{c}" for i in range(len(offsets)) for p in "ns" for c in range(CODES)]
    values = sim.measures(log, expected)
    tables = []
    for index in range(len(offsets)):
        path = corner.path(f"{name}_{index}.table")
        with open(path, "w") as handle:
            handle.write("# code normal swapped\n")
            for code in range(CODES):
                normal = int(values[f"dn{index}_{code}"] > corner.vdd / 2)
                swapped = int(values[f"ds{index}_{code}"] > corner.vdd / 2)
                handle.write(f"{code} {normal} {swapped}\n")
        tables.append(path)
    return tables


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

class SearchError(sim.SimError):
    pass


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

def calibrate(corner, vos):
    """Pull-up and pull-down codes, and the trip codes of each search."""
    pu_trips, pu = search(decision_tables(corner, "pu", 0, [vos])[0])
    pd_trips, pd = search(decision_tables(corner, "pd", pu, [vos])[0])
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

    The check comparators share the calibration's transients, and their
    pull-down searches run at the pull-up code found at vos. Returns the
    calibration, the count of trip codes outside 0..63 and the messages.
    """
    offsets = [vos] + list(check_offsets)
    pu_tables = decision_tables(corner, "pu", 0, offsets)
    pu_trips, pu = search(pu_tables[0])
    pd_tables = decision_tables(corner, "pd", pu, offsets)
    pd_trips, pd = search(pd_tables[0])

    outside = 0
    messages = []
    for table in pu_tables[1:] + pd_tables[1:]:
        count, message = _outside(table)
        outside += count
        if message:
            messages.append(message)
    return (pu, pd, pu_trips, pd_trips), outside, messages
