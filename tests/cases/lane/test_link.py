#!/usr/bin/env python3
# ======================================================================
# test_link.py : model agreement figures of the lane bench
# ======================================================================

import os
import sys
import tempfile
import unittest

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "bench")
sys.path.insert(0, os.path.abspath(BENCH))

import link  # noqa: E402
import sim   # noqa: E402

UI = link.UI


def slicer_table(folder, rows):
    path = os.path.join(folder, "slicers.txt")
    with open(path, "w") as handle:
        handle.write("# dq slicer offset_v instant_s\n")
        for row in rows:
            handle.write(" ".join(str(field) for field in row) + "\n")


# ----------------------------------------------------------------------
# Eye agreement
# ----------------------------------------------------------------------

class ErrorPct(unittest.TestCase):
    def test_known_ratio(self):
        self.assertAlmostEqual(link.error_pct(90.0, 100.0), 10.0)
        self.assertAlmostEqual(link.error_pct(110.0, 100.0), 10.0)

    def test_base_is_the_transistor_eye(self):
        self.assertAlmostEqual(link.error_pct(100.0, 50.0), 100.0)
        self.assertAlmostEqual(link.error_pct(50.0, 100.0), 50.0)

    def test_closed_transistor_eye_fails(self):
        with self.assertRaises(sim.SimError):
            link.error_pct(80.0, 0.0)


# ----------------------------------------------------------------------
# Sampling instant against the eye centre
# ----------------------------------------------------------------------

class PhaseError(unittest.TestCase):
    def test_on_centre(self):
        mean, worst = link.phase_error([0.40, 0.40, 0.40, 0.40], [0.02] * 4, 0.42)
        self.assertAlmostEqual(mean, 0.0, places=9)
        self.assertAlmostEqual(worst, 0.0, places=9)

    def test_late_and_early_give_the_same_distance(self):
        late, _ = link.phase_error([0.55] * 4, [0.0] * 4, 0.45)
        early, _ = link.phase_error([0.35] * 4, [0.0] * 4, 0.45)
        self.assertAlmostEqual(late, 0.10, places=9)
        self.assertAlmostEqual(early, 0.10, places=9)

    def test_aperture_sign(self):
        mean, _ = link.phase_error([0.50] * 4, [0.05] * 4, 0.50)
        self.assertAlmostEqual(mean, 0.05, places=9)
        mean, _ = link.phase_error([0.50] * 4, [-0.05] * 4, 0.60)
        self.assertAlmostEqual(mean, 0.15, places=9)

    def test_worst_slicer_in_both_orders(self):
        first = link.phase_error([0.50, 0.52, 0.48, 0.70], [0.0] * 4, 0.50)
        second = link.phase_error([0.70, 0.48, 0.52, 0.50], [0.0] * 4, 0.50)
        self.assertAlmostEqual(first[1], 0.20, places=9)
        self.assertAlmostEqual(second[1], 0.20, places=9)
        self.assertAlmostEqual(first[0], second[0], places=9)
        self.assertAlmostEqual(first[0], 0.05, places=9)

    def test_across_the_ui_boundary(self):
        mean, worst = link.phase_error([0.98, 0.02, 0.99, 0.01], [0.0] * 4, 0.0)
        self.assertAlmostEqual(mean, 0.0, places=9)
        self.assertAlmostEqual(worst, 0.02, places=9)

    def test_three_slicers_fail(self):
        with self.assertRaises(sim.SimError):
            link.phase_error([0.5, 0.5, 0.5], [0.0] * 3, 0.5)


class Apertures(unittest.TestCase):
    def test_instant_less_phase(self):
        summary = {f"phase{phase}_s": (0.2 + phase) * UI for phase in range(4)}
        rows = [(dq, slicer, 0.001, (0.23 + slicer + dq) * UI)
                for dq in range(2) for slicer in range(4)]
        with tempfile.TemporaryDirectory() as folder:
            slicer_table(folder, rows)
            apertures = link.apertures(folder, summary)
        for aperture in apertures:
            self.assertAlmostEqual(aperture, 0.03, places=6)

    def test_aperture_before_the_crossing(self):
        summary = {f"phase{phase}_s": 0.5 * UI for phase in range(4)}
        rows = [(0, slicer, 0.0, 0.45 * UI) for slicer in range(4)]
        with tempfile.TemporaryDirectory() as folder:
            slicer_table(folder, rows)
            apertures = link.apertures(folder, summary)
        for aperture in apertures:
            self.assertAlmostEqual(aperture, -0.05, places=6)

    def test_missing_dq0_row_fails(self):
        summary = {f"phase{phase}_s": 0.0 for phase in range(4)}
        rows = [(0, slicer, 0.0, 0.0) for slicer in range(3)]
        with tempfile.TemporaryDirectory() as folder:
            slicer_table(folder, rows)
            with self.assertRaises(sim.SimError):
                link.apertures(folder, summary)

    def test_garbled_row_fails(self):
        summary = {f"phase{phase}_s": 0.0 for phase in range(4)}
        with tempfile.TemporaryDirectory() as folder:
            slicer_table(folder, [(0, 0, 0.0)])
            with self.assertRaises(sim.SimError):
                link.apertures(folder, summary)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                link.apertures(folder, {})


# ----------------------------------------------------------------------
# Codes from the model
# ----------------------------------------------------------------------

class Codes(unittest.TestCase):
    figures = {"pu_code": 27.0, "pd_code": 26.0, "dm_code": 3.0, "dl_code": 42.0,
               "vref_code_dq0": 30.0}

    def test_codes(self):
        self.assertEqual(link.codes_of(self.figures),
                         {"pu": 27, "pd": 26, "dm": 3, "dl": 42, "v": 30})

    def test_fraction_fails(self):
        with self.assertRaises(sim.SimError):
            link.codes_of(dict(self.figures, dl_code=42.5))

    def test_out_of_range_fails(self):
        with self.assertRaises(sim.SimError):
            link.codes_of(dict(self.figures, vref_code_dq0=64.0))
        with self.assertRaises(sim.SimError):
            link.codes_of(dict(self.figures, dm_code=-1.0))


class Training(unittest.TestCase):
    def test_clean_training(self):
        self.assertIsNone(link.training_fault({"train_done": 1.0, "train_flags": 0.0}))

    def test_flag_fails(self):
        self.assertIn("train_flags 2",
                      link.training_fault({"train_done": 1.0, "train_flags": 2.0}))

    def test_unfinished_fails(self):
        self.assertIn("train_done 0",
                      link.training_fault({"train_done": 0.0, "train_flags": 0.0}))


if __name__ == "__main__":
    unittest.main()
