#!/usr/bin/env python3
# ======================================================================
# test_zq_sweep.py : known answers for the replica sweep slot
# ======================================================================

import math
import os
import re
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))

import sim  # noqa: E402
import zq   # noqa: E402

test = sim.SelfTest()
check = test.check
fails = test.expect_error


# ----------------------------------------------------------------------
# Slot from the three reads
# ----------------------------------------------------------------------
# One code settles after its edge at 40 ps with a known time constant,
# and the rest are settled.

def sweep(slot, settling):
    reads = [(0.45, 0.45, 0.45)] * zq.CODES
    for code, (amplitude, tau) in settling.items():
        reads[code] = tuple(0.45 + amplitude * math.exp(-(fraction * slot - 40e-12) / tau)
                            for fraction in zq.SWEEP_READS)
    return reads


for amplitude in (12e-3, -12e-3):
    reads = sweep(200e-12, {4: (amplitude, 16.4e-12)})
    check(f"code 4 moving at {amplitude:g} V", zq.moving_codes(reads) == [4])
    check(f"time constant 16.4 ps at {amplitude:g} V",
          abs(zq.settling_tau(reads[4], 200e-12) / 16.4e-12 - 1) < 1e-6)
    check(f"slot 250 ps at {amplitude:g} V", abs(zq.longer_slot(reads, 200e-12) - 250e-12) < 1e-15)
    check(f"250 ps slot settles at {amplitude:g} V",
          not zq.moving_codes(sweep(250e-12, {4: (amplitude, 16.4e-12)})))

reads = sweep(200e-12, {4: (12e-3, 32.8e-12)})
check("twice the time constant gives 450 ps", abs(zq.longer_slot(reads, 200e-12) - 450e-12) < 1e-15)
for first, second in ((4, 8), (8, 4)):
    reads = sweep(200e-12, {first: (12e-3, 16.4e-12), second: (12e-3, 32.8e-12)})
    check(f"slowest of codes {first} and {second} sets the slot",
          abs(zq.longer_slot(reads, 200e-12) - 450e-12) < 1e-15)

reads = sweep(200e-12, {})
check("settled sweep keeps 200 ps",
      not zq.moving_codes(reads) and zq.longer_slot(reads, 200e-12) == 200e-12)
reads[9] = (0.4500, 0.4504, 0.4502)
check("ringing doubles the slot", zq.settling_tau(reads[9], 200e-12) is None
      and abs(zq.longer_slot(reads, 200e-12) - 400e-12) < 1e-15)
check("growing move has no time constant", zq.settling_tau((0.4500, 0.4501, 0.4504), 200e-12) is None)
reads[9] = (0.4500, 0.4501, 0.4502)
check("steady ramp stops at the longest slot",
      zq.longer_slot(reads, 200e-12) <= zq.SWEEP_LONGEST + 1e-15)


# ----------------------------------------------------------------------
# Reads from a log
# ----------------------------------------------------------------------

lines = [f"{node}_{kind}{code} = {0.4 + code * 1e-3 + index * 1e-5:.6e}"
         for node in ("zq", "mid") for code in range(zq.CODES)
         for index, kind in enumerate("emf")]
reads = zq.sweep_reads("\n".join(lines), "mid")
check("reads in early, middle, final order", len(reads) == zq.CODES
      and all(abs(read[1] - read[0] - 1e-5) < 1e-9 and abs(read[2] - read[1] - 1e-5) < 1e-9
              for read in reads))
fails("a missing read fails", lambda: zq.sweep_reads("\n".join(lines[:-1]), "mid"))
garbled = [line if not line.startswith("mid_m17 ") else "mid_m17 = nonsense" for line in lines]
fails("a garbled read fails", lambda: zq.sweep_reads("\n".join(garbled), "mid"))
infinite = [line if not line.startswith("zq_f3 ") else "zq_f3 = 1e999" for line in lines]
fails("an infinite read fails", lambda: zq.sweep_reads("\n".join(infinite), "zq"))


# ----------------------------------------------------------------------
# Parameter file against the deck
# ----------------------------------------------------------------------
# Every parameter of the sweep deck comes from the parameter file, the
# corner header or the deck itself.

class Stand:
    header, netlist = "header.spice", "cells.spice"

    def __init__(self, folder=""):
        self.dir = folder

    def path(self, name):
        return os.path.join(self.dir, name)


params = zq.sweep_params(Stand(), "pd", 27, 250e-12)
given = set(re.findall(r"^\.param\s+(\w+)", params, re.M))
deck = open(zq.SWEEP_DECK).read()
own = set(re.findall(r"^\.param\s+(\w+)", deck, re.M)) | {"weight", "bit"}
used = set(re.findall(r"[A-Za-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", deck))))
unknown = used - given - own - {"vdd", "wire_cap", "res_scale", "floor"}
check(f"sweep deck parameters all given {sorted(unknown)}", not unknown)
check("parameter values", ".param slot         = 2.5e-10" in params.splitlines()
      and ".param sweep_pd     = 1" in params.splitlines()
      and ".param held_code    = 27" in params.splitlines())


# ----------------------------------------------------------------------
# Runs again with a longer slot
# ----------------------------------------------------------------------
# A stand-in for ngspice answers from the parameter file the sweep
# wrote, with code 4 of mid settling at 16.4 ps after its edge, or
# never settling.

def stand_in(tau, runs):
    def run_file(name, deck_path, folder, log_path):
        text = open(os.path.join(folder, "zq_sweep.param")).read()
        slot = float(re.search(r"^\.param slot\s+= (\S+)", text, re.M).group(1))
        runs.append((name, deck_path, slot, os.path.basename(log_path)))
        reads = sweep(slot, {4: (12e-3, tau)} if tau else {})
        if tau is None:
            reads[4] = (0.4500, 0.4501, 0.4502)
        return "\n".join(f"{node}_{kind}{code} = {read[index]:.9e}"
                         for node in ("zq", "mid") for code, read in enumerate(reads)
                         for index, kind in enumerate("emf"))
    return run_file


folder = tempfile.mkdtemp(prefix="zq_sweep_test_")
try:
    corner = Stand(folder)

    runs = []
    nodes, slot = zq.replica_sweep(corner, "zq_pd_sweep", "pd", 41, run_file=stand_in(0, runs))
    check("a settled sweep runs once at 200 ps", slot == 200e-12 and len(runs) == 1
          and runs[0][1] == zq.SWEEP_DECK and runs[0][3] == "slot_200ps.log")
    check("final reads returned", len(nodes) == zq.CODES and all(node == 0.45 for node in nodes))

    runs = []
    nodes, slot = zq.replica_sweep(corner, "zq_pd_sweep", "pd", 41,
                                   run_file=stand_in(16.4e-12, runs))
    check("a moving code runs again at 250 ps", abs(slot - 250e-12) < 1e-15
          and [run[3] for run in runs] == ["slot_200ps.log", "slot_250ps.log"])
    check("the sweep keeps its own folder", os.path.isfile(os.path.join(folder, "zq_pd_sweep",
                                                                        "zq_sweep.param")))
    check("the held code reaches the parameter file", ".param held_code    = 41" in
          open(os.path.join(folder, "zq_pd_sweep", "zq_sweep.param")).read().splitlines())

    runs = []
    fails("a code that never settles fails after three runs",
          lambda: zq.replica_sweep(corner, "zq_pu_sweep", "pu", run_file=stand_in(None, runs)))
    check("exactly three runs", len(runs) == zq.SWEEP_TRIES == 3)
finally:
    shutil.rmtree(folder)

sys.exit(test.report())
