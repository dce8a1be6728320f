#!/usr/bin/env python3
# ======================================================================
# test_drift_table.py : drift table from made-up run folders
# ======================================================================

import os
import sys
import tempfile
import unittest

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench")
sys.path.insert(0, os.path.abspath(BENCH))

import drift_table  # noqa: E402

COMMAND = "huadq_drift --train a --judge b --noise-rms 0.002 --jitter-rms 1e-12 --seed 7"


def figures(**changes):
    values = {name: 1.0 for name in drift_table.FIGURES}
    values.update(train_temp_c=105, judge_temp_c=-40, dl_code_before=47, dl_code_after=65,
                  margin_ui_before=0.0, margin_ui_after=0.597, margin_ui_fresh=0.612,
                  window_ui_after=0.655, window_ui_fresh=0.628, train_done_fresh=1,
                  train_flags_fresh=0, dl_code_fresh=66, swing_k=88.5, swing_reached=1)
    values.update(changes)
    return values


class Folders:
    def __init__(self, root):
        self.root = root

    def run(self, corner, end, exit=0):
        folder = os.path.join(self.root, f"{corner}_{end}")
        os.makedirs(folder, exist_ok=True)
        fields = {"corner": corner, "end": end, "temp_c": "-40" if end == "cold" else "105",
                  "commit": "abc1234", "command": f"signoff sim x model --corner {corner}",
                  "exit": str(exit), "user_s": "90", "system_s": "30"}
        with open(os.path.join(folder, "run.txt"), "w") as handle:
            handle.write("".join(f"{key} = {value}\n" for key, value in fields.items()))

    def way(self, name, values, command=COMMAND):
        with open(os.path.join(self.root, f"{name}.txt"), "w") as handle:
            handle.write(f"# command = {command}\n# commit = def5678\n")
            handle.write("".join(f"{key} = {value}\n" for key, value in values.items()))


class DriftTable(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.folders = Folders(self.temp.name)
        self.folders.run("ss", "hot")
        self.folders.run("ss", "cold")

    def tearDown(self):
        self.temp.cleanup()

    def render(self, ways="ss_hot-ss_cold"):
        return drift_table.render(self.temp.name, drift_table.parse_ways(ways))

    def test_table(self):
        self.folders.way("ss_hot-ss_cold", figures())
        text, summary = self.render()
        self.assertIn("47, 65, 66", text)
        self.assertIn("0.000, 0.597, 0.612", text)
        self.assertIn("1.000, 0.655, 0.628", text)
        self.assertIn("88.5", text)
        self.assertIn("2 mV rms of noise and 1 ps rms of jitter", text)
        self.assertIn("commit abc1234", text)
        self.assertIn("dl_code 47 -> 65", summary[0])

    def test_fresh_training_flagged(self):
        self.folders.way("ss_hot-ss_cold", figures(train_flags_fresh=4))
        text, summary = self.render()
        self.assertIn("66 (not trained, flags 4)", text)
        self.assertIn("fresh 66 (not trained, flags 4)", summary[0])

    def test_missing_fresh_figure_fails(self):
        values = figures()
        del values["margin_ui_fresh"]
        self.folders.way("ss_hot-ss_cold", values)
        with self.assertRaisesRegex(drift_table.TableError, "no margin_ui_fresh"):
            self.render()

    def test_swing_not_reached(self):
        self.folders.way("ss_hot-ss_cold", figures(swing_k=290, swing_reached=0))
        text, _ = self.render()
        self.assertIn("more than 290", text)

    def test_missing_figure_fails(self):
        values = figures()
        del values["margin_ui_after"]
        self.folders.way("ss_hot-ss_cold", values)
        with self.assertRaisesRegex(drift_table.TableError, "no margin_ui_after"):
            self.render()

    def test_garbled_figure_fails(self):
        self.folders.way("ss_hot-ss_cold", figures(dl_code_after="6x5"))
        with self.assertRaisesRegex(drift_table.TableError, "'6x5' is not a number"):
            self.render()

    def test_failed_run_fails(self):
        self.folders.run("ss", "cold", exit=1)
        self.folders.way("ss_hot-ss_cold", figures())
        with self.assertRaisesRegex(drift_table.TableError, "failed"):
            self.render()

    def test_missing_way_fails(self):
        with self.assertRaisesRegex(drift_table.TableError, "is missing"):
            self.render()

    def test_command_without_noise_fails(self):
        self.folders.way("ss_hot-ss_cold", figures(), command="huadq_drift --train a --judge b")
        with self.assertRaisesRegex(drift_table.TableError, "no single --noise-rms"):
            self.render()

    def test_way_of_two_corners_fails(self):
        with self.assertRaisesRegex(drift_table.TableError, "of one corner"):
            drift_table.parse_ways("ss_hot-ff_cold")


if __name__ == "__main__":
    unittest.main()
