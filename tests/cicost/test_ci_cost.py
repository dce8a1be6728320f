#!/usr/bin/env python3
# ======================================================================
# test_ci_cost.py : CI cost table from a made-up sign-off run
# ======================================================================

import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
CASE = os.path.join(ROOT, "tests", "cases", "cicost")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import ci_cost  # noqa: E402

# Two lane runs of 1176 and 924 CPU s over 1260 and 960 s, one driver run
# of 78 and 90 s beside one that failed before printing, and a logic run
# that prints neither figure.
EXPECTED = """\
bench       runs   cpu_min  wall_min  longest_min
driver         2       1.3       1.5          1.5  cpu of 1 of 2 runs, wall of 1 of 2 runs
lane           2      35.0      37.0         21.0
logic          1         -         -            -
spec_check_wall_minutes = 30.5
faults_check_wall_minutes = 4.1
verdict = OPEN"""


class CostTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.run = os.path.join(self.folder, "huadq")
        shutil.copytree(CASE, self.run)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = ci_cost.main(["--run", self.run])
        return status, output.getvalue().rstrip("\n"), errors.getvalue()

    def path(self, *parts):
        return os.path.join(self.run, *parts)

    def append(self, text, *parts):
        with open(self.path(*parts), "a") as handle:
            handle.write(text)

    def test_known_table(self):
        status, text, errors = self.table()
        self.assertEqual(status, 0, errors)
        self.assertEqual(text, EXPECTED)

    def test_missing_report(self):
        os.remove(self.path("report.json"))
        status, text, errors = self.table()
        self.assertEqual((status, text), (1, ""))
        self.assertIn("report.json", errors)

    def test_garbled_report(self):
        with open(self.path("report.json")) as handle:
            head = handle.read()[:200]
        with open(self.path("report.json"), "w") as handle:
            handle.write(head)
        self.assertEqual(self.table()[0], 1)

    def test_report_without_spec(self):
        with open(self.path("report.json")) as handle:
            report = json.load(handle)
        del report["checks"]["spec"]
        with open(self.path("report.json"), "w") as handle:
            json.dump(report, handle)
        status, _, errors = self.table()
        self.assertEqual(status, 1)
        self.assertIn("spec check did not run", errors)

    def test_garbled_cpu(self):
        self.append("bench_cpu_s = 9.2e\n", "spec", "lane", "tt", "command.log")
        status, _, errors = self.table()
        self.assertEqual(status, 1)
        self.assertIn("unreadable", errors)

    def test_negative_wall(self):
        self.append("bench_wall_s = -4\n", "spec", "lane", "ss", "command.log")
        self.assertEqual(self.table()[0], 1)

    def test_run_without_log(self):
        os.remove(self.path("spec", "lane", "ss", "command.log"))
        self.assertEqual(self.table()[0], 1)

    def test_no_spec_folder(self):
        shutil.rmtree(self.path("spec"))
        self.assertEqual(self.table()[0], 1)


if __name__ == "__main__":
    unittest.main()
