#!/usr/bin/env python3
# ======================================================================
# test_lane.py : code choices of the lane bench on known waveforms
# ======================================================================

import os
import sys
import tempfile
import types
import unittest

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "bench")
sys.path.insert(0, os.path.abspath(BENCH))

# The lane imports the ZQ and strobe benches, which need signoff's
# environment, so plain modules stand in for them here.
sys.modules.setdefault("zq", types.ModuleType("zq"))
sys.modules.setdefault("strobe", types.ModuleType("strobe"))

import lane  # noqa: E402
import prbs  # noqa: E402
import sim   # noqa: E402

UI = lane.UI


def clock(period, first, stop, vdd=0.7, points=400):
    """Square wave sampled finely up to stop, rising at first + n * period."""
    time, value = [], []
    step = period / points
    for index in range(int(stop / step) + 1):
        now = index * step
        phase = ((now - first) % period) / period
        time.append(now)
        value.append(vdd if now >= first and phase < 0.5 else 0.0)
    return time, value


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
# Sampling phase
# ----------------------------------------------------------------------

class Sampling(unittest.TestCase):
    def columns(self, offset):
        columns = {}
        for phase in range(4):
            time, value = clock(4 * UI, lane.launch_time() + (phase + offset) * UI, 50 * UI)
            columns["time"] = time
            columns[f"v(ph{phase})"] = value
        return columns

    def test_known_offset_both_signs(self):
        window = (lane.launch_time(), lane.launch_time() + 40 * UI)
        for offset, centre, expected in ((0.1, 20.4, 0.3), (0.4, 20.1, -0.3)):
            error = lane.sampling_error(self.columns(offset), centre, 0.7, window)
            self.assertAlmostEqual(error, expected, delta=0.02)

    def test_fold_near_half(self):
        self.assertAlmostEqual(lane.fold(0.49), 0.49)
        self.assertAlmostEqual(lane.fold(0.51), -0.49)
        self.assertAlmostEqual(lane.fold(-1.2), -0.2)

    def test_missing_clock_fails(self):
        columns = self.columns(0.0)
        columns["v(ph2)"] = [0.0] * len(columns["time"])
        with self.assertRaises(sim.SimError):
            lane.sampling_error(columns, 20.5, 0.7, (0.0, 1e-8))


# ----------------------------------------------------------------------
# Delay and Vref codes
# ----------------------------------------------------------------------

class Codes(unittest.TestCase):
    table = [20e-12 + 1.5e-12 * code for code in range(128)]

    def test_delay_shift_both_ways(self):
        self.assertEqual(lane.delay_code(self.table, 64, 30e-12), 84)
        self.assertEqual(lane.delay_code(self.table, 64, -30e-12), 44)

    def test_delay_wraps_by_one_ui(self):
        # 0.9 UI later is out of range, and 0.1 UI earlier samples the same bit
        self.assertEqual(lane.delay_code(self.table, 64, 0.9 * UI), 56)

    def test_garbled_table_fails(self):
        with self.assertRaises(sim.SimError):
            lane.checked_table(self.table[:100])
        with self.assertRaises(sim.SimError):
            lane.checked_table([delay * 1e12 for delay in self.table])
        with self.assertRaises(ValueError):
            lane.checked_table(["fast"] * 128)

    def test_vref_code(self):
        vdd = 0.7
        level = vdd * (0.70 + 0.25 * lane.START_V / 63)
        target = vdd * (0.70 + 0.25 * 40 / 63)
        self.assertEqual(lane.vref_code(vdd, level, target, [0.0] * 4), 40)
        # slicers that trip 10 mV high need Vref 10 mV (3.6 codes) lower
        self.assertEqual(lane.vref_code(vdd, level, target, [0.01] * 4), 36)
        self.assertEqual(lane.vref_code(vdd, level + 0.0055, target, [0.0] * 4), 38)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(sim.SimError):
            lane.bus("v", 64, 6)
        with self.assertRaises(sim.SimError):
            lane.bus("dl", -1, 7)
        self.assertEqual(lane.bus("dm", 2, 2), ["0", "vdd_bench"])


# ----------------------------------------------------------------------
# De-emphasis by superposition
# ----------------------------------------------------------------------

class Deemphasis(unittest.TestCase):
    def test_step_response(self):
        # A step down of 0.25 V: the transition bit keeps the full swing at
        # every setting, and the bits after it settle 0.25 k/12 V higher.
        vdd = 0.7
        time = [index * 5e-12 for index in range(800)]
        level = [vdd if now < 1e-9 else vdd - 0.25 for now in time]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            lane.write_deemphasis({"time": time, "v(dq_rx)": level}, vdd, 0.25, path)
            columns = sim.read_columns(path)

        def at(name, now):
            return lane.interpolate(columns["time"], columns[name], now)

        self.assertAlmostEqual(at("v(dm3)", 0.9e-9), vdd - 0.0625, places=6)
        self.assertAlmostEqual(at("v(dm1)", 0.9e-9), vdd - 0.25 / 12, places=6)
        self.assertAlmostEqual(at("v(dm3)", 1.06e-9), vdd - 0.25, places=6)
        self.assertAlmostEqual(at("v(dm1)", 1.06e-9), vdd - 0.25, places=6)
        self.assertAlmostEqual(at("v(dm3)", 1.3e-9), vdd - 0.1875, places=6)
        self.assertAlmostEqual(at("v(dm2)", 1.3e-9), vdd - 0.25 * 10 / 12, places=6)


if __name__ == "__main__":
    unittest.main()
