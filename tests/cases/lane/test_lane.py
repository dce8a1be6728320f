#!/usr/bin/env python3
# ======================================================================
# test_lane.py : pattern and code helpers of the lane bench
# ======================================================================

import os
import sys
import unittest

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "bench")
sys.path.insert(0, os.path.abspath(BENCH))

import lane  # noqa: E402
import prbs  # noqa: E402
import sim   # noqa: E402

UI = lane.UI


# ----------------------------------------------------------------------
# PRBS-7
# ----------------------------------------------------------------------

class Prbs(unittest.TestCase):
    def test_period_and_runs(self):
        bits = prbs.prbs7(2 * prbs.PERIOD)
        self.assertEqual(bits[:prbs.PERIOD], bits[prbs.PERIOD:])
        self.assertEqual(sum(bits[:prbs.PERIOD]), 64)
        text = "".join(map(str, bits))
        self.assertIn("1" * 7, text)
        self.assertNotIn("1" * 8, text)
        self.assertNotIn("0" * 7, text)

    def test_zero_seed_fails(self):
        with self.assertRaises(ValueError):
            prbs.prbs7(8, seed=0)

    def test_lanes_interleave(self):
        self.assertEqual(prbs.lanes([0, 1, 2, 3, 4, 5, 6, 7]), [[0, 4], [1, 5], [2, 6], [3, 7]])

    def test_pwl_edges(self):
        text = prbs.pwl([0, 1, 1, 0], 1e-9, 500e-12, 20e-12, 0.7)
        values = [float(word) for word in text.split()]
        points = list(zip(values[0::2], values[1::2]))
        self.assertEqual(points[0], (0.0, 0.0))
        self.assertAlmostEqual(points[1][0], 1.49e-9)
        self.assertEqual(points[2][1], 0.7)
        self.assertAlmostEqual(points[3][0], 2.49e-9)
        self.assertEqual(points[4][1], 0.0)


# ----------------------------------------------------------------------
# Codes and folding
# ----------------------------------------------------------------------

class Codes(unittest.TestCase):
    def test_fold_near_half(self):
        self.assertAlmostEqual(lane.fold(0.49), 0.49)
        self.assertAlmostEqual(lane.fold(0.51), -0.49)
        self.assertAlmostEqual(lane.fold(-1.2), -0.2)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(sim.SimError):
            lane.bus("v", 64, 6)
        with self.assertRaises(sim.SimError):
            lane.bus("dl", -1, 7)
        self.assertEqual(lane.bus("dm", 2, 2), ["0", "vdd_bench"])

    def test_vref_level(self):
        self.assertAlmostEqual(lane.vref_level(0.7, 0), 0.49)
        self.assertAlmostEqual(lane.vref_level(0.7, 63), 0.665)


if __name__ == "__main__":
    unittest.main()
