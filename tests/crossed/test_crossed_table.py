#!/usr/bin/env python3
# ======================================================================
# test_crossed_table.py : crossed-corner table from made-up run folders
# ======================================================================

import os
import sys
import tempfile
import unittest

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench")
sys.path.insert(0, os.path.abspath(BENCH))

import crossed_table  # noqa: E402

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")


def row(about, worst, unit, status):
    return f"| {about} | at most 5 | {worst} | {unit} | ss temp=105.0 | 1 | 2 | {status} |\n"


class Folders:
    def __init__(self, root):
        self.root = root

    def run(self, point, bench, exit=0, table=None, figures=None, console="done\n",
            info=None):
        folder = os.path.join(self.root, f"{point}-{bench}")
        os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
        fields = {"point": point, "bench": bench, "arguments": "--corner ss",
                  "commit": "abc1234", "command": f"signoff sim x {bench}", "exit": str(exit),
                  "user_s": "90", "system_s": "30"}
        fields.update(info or {})
        with open(os.path.join(folder, "run.txt"), "w") as handle:
            handle.write("".join(f"{key} = {value}\n" for key, value in fields.items()))
        with open(os.path.join(folder, "console.log"), "w") as handle:
            handle.write(console)
        if table is not None:
            with open(os.path.join(folder, "spec", "table.md"), "w") as handle:
                handle.write(table)
        if figures is not None:
            log = os.path.join(folder, "spec", bench, "ss", "command.log")
            os.makedirs(os.path.dirname(log))
            with open(log, "w") as handle:
                handle.write("".join(f"{name} = {value}\n" for name, value in figures.items()))


SER = {"ser_errors": 0, "ser_bits": 128, "ser_delay_ps": 39.49, "ser_edge_ps": 4.21}


class CrossedTable(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.folders = Folders(self.temp.name)

    def tearDown(self):
        self.temp.cleanup()

    def render(self, plan):
        return crossed_table.render(self.temp.name, crossed_table.parse_plan(plan))

    def test_met_rows_pass(self):
        self.folders.run("ss_res_low", "strobe",
                         table=HEADER + row("Largest step", "4.05", "ps", "met on the schematic"))
        text, failed = self.render("ss_res_low-strobe")
        self.assertEqual(failed, 0)
        self.assertIn("Largest step: 4.05 ps (met on the schematic)", text)
        self.assertIn("pass (exit 0)", text)
        self.assertIn("2.0", text)

    def test_unmet_row_fails_in_either_order(self):
        met = row("Swing", "213.5", "mV", "met on the schematic")
        unmet = row("Impedance", "57.2", "ohm", "not met on the schematic")
        for table in (HEADER + met + unmet, HEADER + unmet + met):
            self.folders.run("ss_res_low", "driver", exit=1, table=table)
            text, failed = self.render("ss_res_low-driver")
            self.assertEqual(failed, 1)
            self.assertIn("fail (exit 1)", text)

    def test_row_without_a_value(self):
        self.folders.run("ff_hot_low", "driver", exit=1,
                         table=HEADER + row("ZQ range", "", "", "not measured"))
        text, failed = self.render("ff_hot_low-driver")
        self.assertEqual(failed, 1)
        self.assertIn("ZQ range: not measured", text)

    def test_unmet_row_with_exit_zero_fails(self):
        self.folders.run("ff_hot_low", "driver",
                         table=HEADER + row("Impedance", "57.2", "ohm", "not met on the schematic"))
        self.assertEqual(self.render("ff_hot_low-driver")[1], 1)

    def test_figures_of_a_bench_without_rows(self):
        self.folders.run("ss_cold", "ser4to1", figures=SER)
        text, failed = self.render("ss_cold-ser4to1")
        self.assertEqual(failed, 0)
        self.assertIn("ser_delay_ps 39.49", text)

    def test_bench_without_rows_that_exits_1_fails(self):
        self.folders.run("ss_cold", "ser4to1", exit=1, figures=dict(SER, ser_errors=3))
        self.assertEqual(self.render("ss_cold-ser4to1")[1], 1)

    def test_missing_figures_fail_with_the_console(self):
        self.folders.run("ff_res_high", "ser4to1", exit=1, console="ngspice stopped at 44.3 ps\n")
        text, failed = self.render("ff_res_high-ser4to1")
        self.assertEqual(failed, 1)
        self.assertIn("ngspice stopped at 44.3 ps", text)

    def test_garbled_figure_is_an_error(self):
        self.folders.run("ss_cold", "ser4to1", figures=dict(SER, ser_delay_ps="nan?"))
        with self.assertRaises(crossed_table.TableError):
            self.render("ss_cold-ser4to1")

    def test_missing_run_is_an_error(self):
        with self.assertRaises(crossed_table.TableError):
            self.render("ss_cold-capture")

    def test_run_of_another_bench_is_an_error(self):
        self.folders.run("ss_cold", "capture", figures=SER, info={"bench": "ser4to1"})
        with self.assertRaises(crossed_table.TableError):
            self.render("ss_cold-capture")

    def test_garbled_table_is_an_error(self):
        self.folders.run("ss_res_low", "strobe", table="| Row | Worst |\n|---|---|\n| a | 1 |\n")
        with self.assertRaises(crossed_table.TableError):
            self.render("ss_res_low-strobe")

    def test_missing_table_is_an_error(self):
        self.folders.run("ss_res_low", "strobe")
        with self.assertRaises(crossed_table.TableError):
            self.render("ss_res_low-strobe")

    def test_bad_plan_is_an_error(self):
        with self.assertRaises(crossed_table.TableError):
            crossed_table.parse_plan("ss_cold")
        with self.assertRaises(crossed_table.TableError):
            crossed_table.parse_plan("")

    def test_count_of_failures(self):
        self.folders.run("ss_cold", "ser4to1", figures=SER)
        self.folders.run("ss_res_low", "driver", exit=1,
                         table=HEADER + row("Impedance", "57.2", "ohm", "not met on the schematic"))
        text, failed = self.render("ss_cold-ser4to1 ss_res_low-driver")
        self.assertEqual(failed, 1)
        self.assertIn("1 of 2 runs failed.", text)


if __name__ == "__main__":
    unittest.main()
