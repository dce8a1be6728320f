#!/usr/bin/env python3
# ======================================================================
# test_driver_figures.py : known answers for the driver bench's figures
# ======================================================================

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))

import driver  # noqa: E402
import sim     # noqa: E402

failures = []


def check(name, condition):
    print(("PASS  " if condition else "FAIL  ") + name)
    if not condition:
        failures.append(name)


def ideal_levels(vdd=0.7, swing=0.25):
    # k of twelve legs carry the inverted post on a repeated bit
    levels = {}
    for dm in range(4):
        repeated = swing * (12 - 2 * dm) / 12
        levels[dm, 1, 0] = vdd
        levels[dm, 0, 1] = vdd - swing
        levels[dm, 1, 1] = vdd - (swing - repeated) / 2
        levels[dm, 0, 0] = vdd - swing + (swing - repeated) / 2
    return levels


# ----------------------------------------------------------------------
# De-emphasis of twelve ideal legs
# ----------------------------------------------------------------------

levels = ideal_levels()
for dm, expected in ((1, 1.584), (2, 3.522), (3, 6.021)):
    value = driver.deemphasis_db(levels, dm)
    check(f"deemphasis dm={dm} is {expected} dB", abs(value - expected) < 0.01)
check("no de-emphasis at dm=0", abs(driver.deemphasis_db(levels, 0)) < 1e-9)

swapped = {key: (1.4 - value if key[1] != key[2] else value) for key, value in levels.items()}
try:
    driver.deemphasis_db(swapped, 3)
    check("swapped transition levels must fail", False)
except sim.SimError:
    check("swapped transition levels must fail", True)

missing = dict(levels)
del missing[2, 0, 0]
try:
    driver.deemphasis_db(missing, 2)
    check("a missing level must fail", False)
except KeyError:
    check("a missing level must fail", True)


# ----------------------------------------------------------------------
# Largest step from 0 dB up
# ----------------------------------------------------------------------

check("ideal settings step 2.50 dB",
      abs(driver.largest_step([0.0, 1.584, 3.522, 6.021]) - 2.499) < 0.01)
check("same settings in reverse order",
      abs(driver.largest_step([6.021, 3.522, 1.584, 0.0]) - 2.499) < 0.01)
check("first step counts from 0 dB", abs(driver.largest_step([4.0, 4.5, 6.0]) - 4.0) < 1e-9)
check("largest step in the middle", abs(driver.largest_step([0.0, 1.0, 4.5, 5.0]) - 3.5) < 1e-9)
check("largest step at the top", abs(driver.largest_step([0.0, 1.0, 2.0, 5.5]) - 3.5) < 1e-9)



# ----------------------------------------------------------------------
# Settle time of a driver state
# ----------------------------------------------------------------------
# A doubled settle time moves both reads and the whole current ramp by
# the same 150 ps, and the first run's deck is the fixed one.

class Stand:
    vdd, header, netlist = 0.7, "header.spice", "cells.spice"


def deck_times(deck):
    reads = dict((name, float(at)) for name, at in
                 re.findall(r"^\.?meas tran (\w+) FIND v\(pad\) AT=(\S+)$", deck, re.M))
    ramp = [float(value) for value in re.search(r"^Iforce 0 force PWL\((.*)\)$", deck, re.M)
            .group(1).split()[0::2]]
    return reads, ramp


first = driver.driver_deck(Stand, 41, 39, 0, 1, 1, "wave.txt")
check("first run at 150 ps", first == driver.driver_deck(Stand, 41, 39, 0, 1, 1, "wave.txt", 150e-12))
reads, ramp = deck_times(first)
check("first run reads at 100 and 150 ps", abs(reads["settled"] - 100e-12) < 1e-18
      and abs(reads["level"] - 150e-12) < 1e-18)
check("first ramp from 250 to 450 ps", abs(ramp[3] - 250e-12) < 1e-18 and abs(ramp[4] - 450e-12) < 1e-18)
longer_reads, longer_ramp = deck_times(driver.driver_deck(Stand, 41, 39, 0, 1, 1, "wave.txt", 300e-12))
check("doubled settle reads at 250 and 300 ps", abs(longer_reads["settled"] - 250e-12) < 1e-18
      and abs(longer_reads["level"] - 300e-12) < 1e-18)
check("doubled settle moves the ramp by 150 ps", len(longer_ramp) == len(ramp) == 5
      and all(abs(after - before - 150e-12) < 1e-18 for before, after in zip(ramp[1:], longer_ramp[1:])))

sys.exit(1 if failures else 0)
