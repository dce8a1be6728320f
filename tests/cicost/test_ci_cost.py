#!/usr/bin/env python3
# ======================================================================
# test_ci_cost.py : work table from a made-up sign-off run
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

# Two lane runs of 0.5 and 0.7 Gdev, two driver runs (one that failed
# but printed its work, with no seconds), a logic run with no ngspice
# run, and one fault run of 0.02 Gdev under faults/.
EXPECTED = """\
bench       runs  work_gdev  longest_gdev  cpu_min  wall_min  longest_min
driver         3      0.040         0.005      2.6       2.9          1.5  cpu of 2 of 3 runs, wall of 2 of 3 runs
lane           2      1.200         0.120     35.0      37.0         21.0
logic          1      0.000         0.000        -         -            -
work_gdev = 1.240
work_gdev[faults/zq_replica_shunt] = 0.020
work_longest_run_gdev = 0.120
work_longest_share = 0.097
spec_check_wall_minutes = 30.5
faults_check_wall_minutes = 4.1
verdict = OPEN"""

LANE_TT = ("spec", "lane", "tt", "command.log")
LANE_SS = ("spec", "lane", "ss", "command.log")


class CostTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.run = os.path.join(self.folder, "huadq")
        shutil.copytree(CASE, self.run)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self, *options):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = ci_cost.main(["--run", self.run, *options])
        return status, output.getvalue().rstrip("\n"), errors.getvalue()

    def path(self, *parts):
        return os.path.join(self.run, *parts)

    def append(self, text, *parts):
        with open(self.path(*parts), "a") as handle:
            handle.write(text)

    def replace(self, old, new, *parts):
        with open(self.path(*parts)) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(self.path(*parts), "w") as handle:
            handle.write(text.replace(old, new))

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
        self.append("bench_cpu_s = 9.2e\n", *LANE_TT)
        status, _, errors = self.table()
        self.assertEqual(status, 1)
        self.assertIn("unreadable", errors)

    def test_negative_wall(self):
        self.append("bench_wall_s = -4\n", *LANE_SS)
        self.assertEqual(self.table()[0], 1)

    def test_run_without_log(self):
        os.remove(self.path("spec", "lane", "ss", "command.log"))
        self.assertEqual(self.table()[0], 1)

    def test_garbled_work(self):
        self.replace("work_gdev = 0.5", "work_gdev = 0.5.1", *LANE_TT)
        status, text, errors = self.table()
        self.assertEqual((status, text), (1, ""))
        self.assertIn("unreadable", errors)

    def test_missing_work(self):
        self.replace("work_gdev = 0.02\n", "", "faults", "zq_replica_shunt", "spec", "driver",
                     "ss_temp_105", "command.log")
        status, text, errors = self.table()
        self.assertEqual((status, text), (1, ""))
        self.assertIn("work is unknown", errors)

    def test_unread_run(self):
        self.replace("work_unread_runs = 0", "work_unread_runs = 1", *LANE_SS)
        status, _, errors = self.table()
        self.assertEqual(status, 1)
        self.assertIn("no accounting", errors)

    def test_run_folder_without_log(self):
        os.makedirs(self.path("spec", "lane", "ff"))
        self.assertEqual(self.table()[0], 1)

    # The longest run is the larger whichever run holds it
    def test_longest_both_orders(self):
        self.replace("work_longest_gdev = 0.09", "work_longest_gdev = 0.12x", *LANE_TT)
        self.replace("work_longest_gdev = 0.12", "work_longest_gdev = 0.09", *LANE_SS)
        self.replace("work_longest_gdev = 0.12x", "work_longest_gdev = 0.12", *LANE_TT)
        status, text, errors = self.table()
        self.assertEqual(status, 0, errors)
        self.assertEqual(text, EXPECTED)

    def test_longest_above_eighth(self):
        self.replace("work_longest_gdev = 0.12", "work_longest_gdev = 0.2", *LANE_SS)
        status, text, errors = self.table()
        self.assertEqual(status, 1)
        self.assertIn("work_longest_share = 0.161", text)
        self.assertIn("above 1/8", errors)

    def test_budget(self):
        status, text, errors = self.table("--w0", "3", "--budget", "0.5")
        self.assertEqual(status, 0, errors)
        self.assertIn("work_share_of_w0 = 0.413", text)
        status, text, errors = self.table("--w0", "2", "--budget", "0.5")
        self.assertEqual(status, 1)
        self.assertIn("work_share_of_w0 = 0.620", text)
        self.assertIn("above the budget", errors)

    def test_no_spec_folder(self):
        shutil.rmtree(self.path("spec"))
        self.assertEqual(self.table()[0], 1)


if __name__ == "__main__":
    unittest.main()
