#!/usr/bin/env python3
# ======================================================================
# test_phase.py : slicer clock instants and code checks of the lane bench
# ======================================================================

import os
import sys
import unittest

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "bench")
sys.path.insert(0, os.path.abspath(BENCH))

import lane  # noqa: E402
import sim   # noqa: E402

UI = lane.UI
VDD = 0.7


# Rises at launch + first + 4 UI n, stays high for 1.3 UI, so that a
# falling edge folds 0.3 UI away from the rising one.
def columns(firsts, stop=60 * UI, points=200, jitter=()):
    step = UI / points
    time = [index * step for index in range(int(stop / step) + 1)]
    result = {"time": time}
    for phase, first in enumerate(firsts):
        values = []
        for now in time:
            cycle = int((now - lane.launch_time() - first * UI) // (4 * UI))
            shift = jitter[cycle % len(jitter)] * UI if jitter else 0.0
            since = (now - lane.launch_time() - first * UI - shift) % (4 * UI)
            high = now >= lane.launch_time() + first * UI and since < 1.3 * UI
            values.append(VDD if high else 0.0)
        result[f"v(ph{phase})"] = values
    return result


WINDOW = (lane.launch_time() + 8 * UI, lane.launch_time() + 56 * UI)


class Instants(unittest.TestCase):
    def test_known_instants(self):
        instants = lane.phase_instants(columns([0.1, 1.3, 2.5, 3.7]), VDD, WINDOW)
        for instant, expected in zip(instants, (0.1, 0.3, 0.5, 0.7)):
            self.assertAlmostEqual(instant, expected, delta=0.01)

    def test_order_follows_phase(self):
        instants = lane.phase_instants(columns([0.7, 1.5, 2.3, 3.1]), VDD, WINDOW)
        for instant, expected in zip(instants, (0.7, 0.5, 0.3, 0.1)):
            self.assertAlmostEqual(instant, expected, delta=0.01)

    def test_mean_across_the_boundary(self):
        # edges at 0.96 and 1.02 UI average to 0.99, never to 0.49
        wave = columns([0.99, 1.99, 2.99, 3.99], jitter=(-0.03, 0.03))
        for instant in lane.phase_instants(wave, VDD, WINDOW):
            self.assertLess(min(abs(instant - 0.99), abs(instant + 0.01)), 0.01)

    def test_missing_clock_fails(self):
        wave = columns([0.1, 1.3, 2.5, 3.7])
        del wave["v(ph3)"]
        with self.assertRaises(sim.SimError):
            lane.phase_instants(wave, VDD, WINDOW)

    def test_flat_clock_fails(self):
        wave = columns([0.1, 1.3, 2.5, 3.7])
        wave["v(ph1)"] = [0.0] * len(wave["time"])
        with self.assertRaises(sim.SimError):
            lane.phase_instants(wave, VDD, WINDOW)


class Codes(unittest.TestCase):
    def test_missing_code_fails_before_any_run(self):
        codes = {"pu": 27, "pd": 27, "dm": 0, "dl": 64}
        with self.assertRaises(sim.SimError):
            lane.run_lane(None, codes, [0.0] * 4, 0.0)
        codes.update(v=30, extra=1)
        with self.assertRaises(sim.SimError):
            lane.run_lane(None, codes, [0.0] * 4, 0.0)

    def test_fractional_code_fails(self):
        codes = {"pu": 27, "pd": 27.5, "dm": 0, "dl": 64, "v": 30}
        with self.assertRaises(sim.SimError):
            lane.run_lane(None, codes, [0.0] * 4, 0.0)

    def test_slicer_count_fails(self):
        codes = {"pu": 27, "pd": 27, "dm": 0, "dl": 64, "v": 30}
        with self.assertRaises(sim.SimError):
            lane.run_lane(None, codes, [0.0] * 3, 0.0)


if __name__ == "__main__":
    unittest.main()
