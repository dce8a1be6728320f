#!/usr/bin/env python3
# ======================================================================
# test_work.py : device evaluations read from ngspice logs
# ======================================================================

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import sim  # noqa: E402

with open(os.path.join(ROOT, "tests", "cases", "work", "two_analyses.log")) as handle:
    LOG = handle.read()


class Work(unittest.TestCase):
    # The last count is the cumulative one
    def test_known_log(self):
        self.assertEqual(sim.finfet_instances(LOG), 392)
        self.assertEqual(sim.newton_iterations(LOG), 1172)
        work = sim.Work()
        self.assertEqual(work.add("deck", LOG), 392 * 1172)
        self.assertEqual(work.figures()["work_runs"], 1)

    def test_no_finfet(self):
        log = LOG.replace("bsimcmg_va: 392\n", "")
        self.assertEqual(sim.finfet_instances(log), 0)

    def test_missing_inventory(self):
        log = LOG.replace("Circuit Inventory", "")
        with self.assertRaises(sim.AccountError):
            sim.finfet_instances(log)

    def test_garbled_inventory(self):
        with self.assertRaises(sim.AccountError):
            sim.finfet_instances(LOG.replace("bsimcmg_va: 392", "bsimcmg_va: 39 2"))

    def test_missing_iterations(self):
        with self.assertRaises(sim.AccountError):
            sim.newton_iterations(LOG.replace("Total iterations", "Total iteration"))

    def test_unread_run_counted(self):
        work = sim.Work()
        work.add("first", LOG)
        with self.assertRaises(sim.AccountError):
            work.add("second", "")
        figures = work.figures()
        self.assertEqual((figures["work_runs"], figures["work_unread_runs"]), (1, 1))

    # The longest run is the larger whichever comes first
    def test_longest_both_orders(self):
        small = LOG.replace("1172", "100")
        for order in ((LOG, small), (small, LOG)):
            work = sim.Work()
            for index, log in enumerate(order):
                work.add(f"deck{index}", log)
            figures = work.figures()
            self.assertAlmostEqual(figures["work_longest_gdev"], 392 * 1172 / 1e9)
            self.assertAlmostEqual(figures["work_gdev"], 392 * 1272 / 1e9)


if __name__ == "__main__":
    unittest.main()
