#!/usr/bin/env python3
# ======================================================================
# test_zq_tables.py : known answers for trip points and decision tables
# ======================================================================

import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))

import sim  # noqa: E402
import zq   # noqa: E402

failures = []


def check(name, condition):
    print(("PASS  " if condition else "FAIL  ") + name)
    if not condition:
        failures.append(name)


def fails(name, action):
    try:
        action()
    except sim.SimError:
        check(name, True)
        return
    check(name, False)


# ----------------------------------------------------------------------
# Trip point on the staircase
# ----------------------------------------------------------------------

levels = zq._levels()
count = len(levels)
check("staircase is 0.5 mV steps over +-8 mV", count == 33 and abs(levels[1] - levels[0] - 0.5e-3) < 1e-12)


def staircase(trip):
    return [int(level > trip) for level in levels]


centre = -0.0118
trip = zq.trip_point(staircase(1.2e-3), centre, "up")
check("trip 1.2 mV above centre reads 1.25 mV", abs(trip - (centre + 1.25e-3)) < 1e-9)
trip = zq.trip_point(staircase(-3.1e-3), centre, "down")
check("trip 3.1 mV below centre reads -3.25 mV", abs(trip - (centre - 3.25e-3)) < 1e-9)

fails("all zero decisions fail", lambda: zq.trip_point([0] * count, 0.0, "zeros"))
fails("all one decisions fail", lambda: zq.trip_point([1] * count, 0.0, "ones"))
fails("falling staircase fails", lambda: zq.trip_point([1 - bit for bit in staircase(0.0)], 0.0, "falling"))
wobble = staircase(0.0)
wobble[count // 2 + 3] = 0
fails("a second decision change fails", lambda: zq.trip_point(wobble, 0.0, "wobble"))
fails("a short decision list fails", lambda: zq.trip_point(staircase(0.0)[:-1], 0.0, "short"))

# Narrow staircase on the same grid
near = zq._levels(2e-3)
check("narrow staircase is 9 levels on the same grid", len(near) == 9
      and all(abs(level - levels[12 + index]) < 1e-12 for index, level in enumerate(near)))
for offset in (1.2e-3, -0.3e-3):
    decisions = [int(level > offset) for level in near]
    check(f"narrow and whole staircase agree at {offset * 1e3:g} mV",
          abs(zq.trip_point(decisions, centre, "near", 2e-3)
              - zq.trip_point(staircase(offset), centre, "whole")) < 1e-12)
for offset, name in ((2.6e-3, "above"), (-2.2e-3, "below")):
    decisions = [int(level > offset) for level in near]
    try:
        zq.trip_point(decisions, centre, "near", 2e-3)
        check(f"a trip {name} the narrow staircase is outside", False)
    except zq.OutsideError:
        check(f"a trip {name} the narrow staircase is outside", True)


# ----------------------------------------------------------------------
# Decision tables
# ----------------------------------------------------------------------
# A rising zq sweep of 1 mV a code through 0, with unequal trips in both
# orders. normal trips above trip_normal, swapped below -trip_swapped.

rising = [(code - 30) * 1e-3 for code in range(zq.CODES)]


def trips_of(rows):
    normal = next(code for code, row in enumerate(rows) if row[0] == 1)
    swapped = next(code for code, row in enumerate(rows) if row[1] == 0)
    return normal, swapped


rows = zq.decisions("pu", rising, (4.5e-3, -2.5e-3))
check("pu starts normal 0, swapped 1", rows[0] == (0, 1))
check("pu trips at 35 and 33", trips_of(rows) == (35, 33))
rows = zq.decisions("pu", rising, (-2.5e-3, 4.5e-3))
check("pu with trips in the other order at 28 and 26", trips_of(rows) == (28, 26))

falling = [-value for value in rising]
rows = zq.decisions("pd", falling, (4.5e-3, -2.5e-3))
check("pd starts normal 0, swapped 1", rows[0] == (0, 1))
check("pd trips at 28 and 26", trips_of(rows) == (28, 26))
rows = zq.decisions("pd", falling, (-2.5e-3, 4.5e-3))
check("pd with trips in the other order at 35 and 33", trips_of(rows) == (35, 33))


# ----------------------------------------------------------------------
# Trips outside the code range
# ----------------------------------------------------------------------
# Each search that trips at code 0 or never trips counts once, and a
# table that zq_search cannot read fails the check.

def table_of(normal_trip, swapped_trip):
    return [(int(normal_trip is not None and code >= normal_trip),
             int(swapped_trip is None or code < swapped_trip)) for code in range(zq.CODES)]


with tempfile.TemporaryDirectory() as folder:
    def outside(name, rows):
        return zq._outside(zq.write_table(os.path.join(folder, name), rows))[0]

    check("trips at 20 and 40 are inside", outside("inside", table_of(20, 40)) == 0)
    check("normal never trips counts 1", outside("normal_late", table_of(None, 40)) == 1)
    check("swapped never trips counts 1", outside("swapped_late", table_of(20, None)) == 1)
    check("neither trips counts 2", outside("both_late", table_of(None, None)) == 2)
    check("normal at code 0 counts 1", outside("normal_early", table_of(0, 40)) == 1)
    check("both at code 0 count 2", outside("both_early", table_of(0, 0)) == 2)
    garbled = os.path.join(folder, "garbled")
    with open(garbled, "w") as handle:
        handle.write("# code normal swapped\n0 2 1\n")
    fails("a garbled table fails the range check", lambda: zq._outside(garbled))
    fails("a missing table fails the range check", lambda: zq._outside(os.path.join(folder, "none")))

sys.exit(1 if failures else 0)
