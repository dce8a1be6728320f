#!/usr/bin/env python3
# ======================================================================
# test_crossed_table.py : crossed-corner table from made-up run folders
# ======================================================================

import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT  = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
BENCH = os.path.join(ROOT, "bench")
sys.path.insert(0, BENCH)

import crossed_table  # noqa: E402

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")

MET = "met on the schematic"
UNMET = "not met on the schematic"

SS_HOT_LOW_RES = "--corner ss --at temp=105 --at res_scale=0.8"

# Corners and rows of a small configuration, split over an include
LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"

[[spec]]
name   = "swing"
figure = "driver.swing_mv"
about  = "Swing"
at     = {temp = [-40, 25, 105]}

[[spec]]
name   = "impedance"
figure = "driver.zout_ohm"
about  = "Impedance"

[[spec]]
name    = "zq_range_ff"
figure  = "driver.zq_outside"
about   = "ZQ range"
corners = ["ff"]
at      = {temp = [-40]}

[[spec]]
name    = "step"
figure  = "strobe.step_ps"
about   = "Largest step"
corners = ["ss"]
at      = {temp = [-40, 105]}
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name    = "range"
figure  = "strobe.range_ps"
about   = "Range"
corners = ["ff"]

[[spec]]
name   = "errors"
figure = "lane.bit_errors"
about  = "Bit errors"

[[spec]]
name    = "energy"
figure  = "lane.energy_pj_per_bit"
about   = "Energy"
corners = ["tt"]

[[spec]]
name    = "eye_height_wire2x"
figure  = "lane.eye_height_mv"
about   = "Eye height, wire loads doubled"
corners = ["ss"]
at      = {wire_cap = 3.0e-16}
"""


def row(about, worst, unit="", status=MET, where="ss temp=105.0"):
    return f"| {about} | at most 5 | {worst} | {unit} | {where} | 1 | 2 | {status} |\n"


DRIVER = {"Swing": row("Swing", "213.5", "mV"),
          "Impedance": row("Impedance", "49.4", "ohm"),
          "ZQ range": row("ZQ range", "0")}

STROBE = {"Largest step": row("Largest step", "4.05", "ps"),
          "Range": row("Range", "479.8", "ps")}


def table(rows, **changed):
    return HEADER + "".join(dict(rows, **changed).values())


class Folders:
    def __init__(self, root):
        self.root = root

    def run(self, point, bench, exit=0, table=None, figures=None, console="done\n",
            info=None, arguments=SS_HOT_LOW_RES):
        folder = os.path.join(self.root, f"{point}-{bench}")
        os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
        fields = {"point": point, "bench": bench, "arguments": arguments,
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


class Base(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.runs = os.path.join(self.temp.name, "runs")
        self.folders = Folders(self.runs)
        for name, text in (("limits.toml", LIMITS), ("huadq.toml", CONFIG)):
            with open(os.path.join(self.temp.name, name), "w") as handle:
                handle.write(text)
        self.config = crossed_table.Config(os.path.join(self.temp.name, "huadq.toml"),
                                           root=self.temp.name)

    def tearDown(self):
        self.temp.cleanup()

    def render(self, plan):
        return crossed_table.render(self.runs, crossed_table.parse_plan(plan), self.config)


# ----------------------------------------------------------------------
# Runs and their results
# ----------------------------------------------------------------------

class CrossedTable(Base):
    def test_met_rows_pass(self):
        self.folders.run("ss_res_low", "strobe", table=table(STROBE))
        text, failed = self.render("ss_res_low-strobe")
        self.assertEqual(failed, 0)
        self.assertIn("Largest step: 4.05 ps (met on the schematic)", text)
        self.assertIn("pass (exit 0)", text)
        self.assertIn("2.0", text)

    def test_unmet_row_fails_in_either_order(self):
        unmet = row("Impedance", "57.2", "ohm", UNMET)
        for rows in (table(DRIVER, Impedance=unmet),
                     HEADER + unmet + DRIVER["Swing"] + DRIVER["ZQ range"]):
            self.folders.run("ss_res_low", "driver", exit=1, table=rows)
            text, failed = self.render("ss_res_low-driver")
            self.assertEqual(failed, 1)
            self.assertIn("fail (exit 1)", text)

    def test_row_without_a_value(self):
        self.folders.run("ss_res_low", "driver", exit=1,
                         table=table(DRIVER, Swing=row("Swing", "", "", "not measured", where="")))
        text, failed = self.render("ss_res_low-driver")
        self.assertEqual(failed, 1)
        self.assertIn("Swing: not measured", text)

    def test_unmet_row_with_exit_zero_fails(self):
        self.folders.run("ss_res_low", "driver",
                         table=table(DRIVER, Impedance=row("Impedance", "57.2", "ohm", UNMET)))
        self.assertEqual(self.render("ss_res_low-driver")[1], 1)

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

    def test_count_of_failures(self):
        self.folders.run("ss_cold", "ser4to1", figures=SER)
        self.folders.run("ss_res_low", "driver", exit=1,
                         table=table(DRIVER, Impedance=row("Impedance", "57.2", "ohm", UNMET)))
        text, failed = self.render("ss_cold-ser4to1 ss_res_low-driver")
        self.assertEqual(failed, 1)
        self.assertIn("1 of 2 runs failed, and 1 row of their benches was not applicable", text)


# ----------------------------------------------------------------------
# Rows that apply at the run's point
# ----------------------------------------------------------------------

class Applicable(Base):
    def test_row_of_another_corner_is_named_not_shown(self):
        self.folders.run("ss_res_low", "strobe",
                         table=table(STROBE, Range=row("Range", "96.5", "ps", UNMET)))
        text, failed = self.render("ss_res_low-strobe")
        self.assertEqual(failed, 0)
        self.assertNotIn("96.5", text)
        self.assertIn("Not applicable: ``range`` (ff only)", text)

    def test_corner_decides_in_both_directions(self):
        self.folders.run("ff_hot_low", "strobe", arguments="--corner ff --at temp=105",
                         table=table(STROBE, **{"Largest step": row("Largest step", "3.12", "ps",
                                                                    where="ff temp=105")},
                                     Range=row("Range", "334.97", "ps", where="ff temp=105")))
        text, _ = self.render("ff_hot_low-strobe")
        self.assertIn("Range: 334.97 ps", text)
        self.assertNotIn("3.12", text)
        self.assertIn("Not applicable: ``step`` (ss only)", text)

    def test_temperature_outside_the_rows_own(self):
        rows = {about: text.replace("ss temp=105.0", "ff temp=105") for about, text in DRIVER.items()}
        self.folders.run("ff_hot_low", "driver", arguments="--corner ff --at temp=105 --at vdd=0.665",
                         table=table(rows))
        text, _ = self.render("ff_hot_low-driver")
        self.assertIn("Swing: 213.5 mV", text)
        self.assertIn("Not applicable: ``zq_range_ff`` (at temp=-40 only)", text)

        rows = {about: text.replace("ss temp=105.0", "ff temp=-40") for about, text in DRIVER.items()}
        self.folders.run("ff_res_high", "driver", arguments="--corner ff --at temp=-40",
                         table=table(rows))
        text, _ = self.render("ff_res_high-driver")
        self.assertIn("ZQ range: 0 (met on the schematic)", text)
        self.assertNotIn("Not applicable", text)

    def test_lane_at_single_load_names_the_doubled_row(self):
        lane = (HEADER + row("Bit errors", "0", where="ss wire_cap=1.5e-16")
                + row("Energy", "0.399", "pJ/bit", where="ss wire_cap=1.5e-16")
                + row("Eye height, wire loads doubled", "81.084", "mV", where="ss wire_cap=1.5e-16"))
        self.folders.run("ss_res_low", "lane", table=lane,
                         arguments=SS_HOT_LOW_RES + " --at wire_cap=1.5e-16")
        text, failed = self.render("ss_res_low-lane")
        self.assertEqual(failed, 0)
        self.assertIn("Bit errors: 0 (met on the schematic)", text)
        self.assertNotIn("81.084", text)
        self.assertNotIn("0.399", text)
        self.assertIn("Not applicable: ``energy`` (tt only), ``eye_height_wire2x`` "
                      "(at wire_cap=3e-16 only)", text)

    def test_lane_at_doubled_load_shows_the_row(self):
        lane = (HEADER + row("Bit errors", "0", where="ss wire_cap=3e-16")
                + row("Energy", "0.41", "pJ/bit", where="ss wire_cap=3e-16")
                + row("Eye height, wire loads doubled", "77.5", "mV", where="ss wire_cap=3e-16"))
        self.folders.run("ss_res_low", "lane", table=lane, arguments="--corner ss --at wire_cap=3e-16")
        text, failed = self.render("ss_res_low-lane")
        self.assertEqual(failed, 0)
        self.assertIn("Eye height, wire loads doubled: 77.5 mV (met on the schematic)", text)


# ----------------------------------------------------------------------
# Doubled wire load from a run at another load
# ----------------------------------------------------------------------

class Refused(Base):
    def lane(self, arguments, where, doubled=None):
        rows = (HEADER + row("Bit errors", "0", where=where) + row("Energy", "0.4", "pJ/bit", where=where)
                + row("Eye height, wire loads doubled", "81.084", "mV", where=doubled or where))
        self.folders.run("ss_res_low", "lane", table=rows, arguments=arguments)

    def test_judged_at_single_load(self):
        self.lane("--corner ss", "ss wire_cap=1.5e-16")
        with self.assertRaisesRegex(crossed_table.TableError,
                                    r"eye_height_wire2x holds at wire_cap=3e-16, not at wire_cap=1.5e-16"):
            self.render("ss_res_low-lane")

    def test_run_set_to_double_but_judged_at_single(self):
        self.lane("--corner ss --at wire_cap=3e-16", "ss wire_cap=3e-16", "ss wire_cap=1.5e-16")
        with self.assertRaisesRegex(crossed_table.TableError,
                                    "eye_height_wire2x was judged at wire_cap=1.5e-16, not 3e-16"):
            self.render("ss_res_low-lane")

    def test_load_not_shown(self):
        self.lane("--corner ss", "ss temp=105")
        with self.assertRaisesRegex(crossed_table.TableError, "names no wire_cap"):
            self.render("ss_res_low-lane")

    def test_command_exits_with_a_message(self):
        self.lane("--corner ss", "ss wire_cap=1.5e-16")
        out = os.path.join(self.temp.name, "crossed.rst")
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = crossed_table.main(["--config", os.path.join(self.temp.name, "huadq.toml"),
                                         "--root", self.temp.name, "--runs", self.runs,
                                         "--plan", "ss_res_low-lane", "--out", out])
        self.assertEqual(status, 2)
        self.assertIn("eye_height_wire2x", errors.getvalue())
        self.assertFalse(os.path.exists(out))


# ----------------------------------------------------------------------
# Rows of the project's configuration
# ----------------------------------------------------------------------
# The lane run of make crossed-corners, with every row met

class Project(unittest.TestCase):
    def test_lane_at_ss_with_low_resistors(self):
        config = crossed_table.Config(os.path.join(ROOT, "signoff", "huadq.toml"))
        point = "ss temp=105 res_scale=0.8 wire_cap=1.5e-16"
        rows = HEADER + "".join(row(about, "81.084", "mV", where=point)
                                for about in config.rows("lane"))
        with tempfile.TemporaryDirectory() as runs:
            Folders(runs).run("ss_res_low", "lane", table=rows,
                              arguments=SS_HOT_LOW_RES + " --at wire_cap=1.5e-16")
            text, failed = crossed_table.render(runs, crossed_table.parse_plan("ss_res_low-lane"),
                                                config)
        self.assertEqual(failed, 0)
        self.assertEqual(text.count("81.084"), 7)
        self.assertIn("Not applicable: ``lane_errors_tt`` (tt only), ``energy`` (tt only), "
                      "``lane_errors_wire2x`` (at wire_cap=3e-16 only), ``eye_height_wire2x`` "
                      "(at wire_cap=3e-16 only), ``eye_width_wire2x`` (at wire_cap=3e-16 only), "
                      "``phase_tree_edge_wire2x`` (at wire_cap=3e-16 only)", text)


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

class Errors(Base):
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

    def test_unknown_row_is_an_error(self):
        self.folders.run("ss_res_low", "strobe", table=table(STROBE) + row("Jitter", "1.1", "ps"))
        with self.assertRaisesRegex(crossed_table.TableError, "'Jitter' is no row"):
            self.render("ss_res_low-strobe")

    def test_missing_row_is_an_error(self):
        self.folders.run("ss_res_low", "strobe", table=HEADER + STROBE["Largest step"])
        with self.assertRaisesRegex(crossed_table.TableError, "no row range"):
            self.render("ss_res_low-strobe")

    def test_garbled_where_is_an_error(self):
        self.folders.run("ss_res_low", "strobe",
                         table=table(STROBE, **{"Largest step": row("Largest step", "4.05", "ps",
                                                                    where="ss temp")}))
        with self.assertRaisesRegex(crossed_table.TableError, "not a point"):
            self.render("ss_res_low-strobe")

    def test_where_at_another_corner_is_an_error(self):
        self.folders.run("ss_res_low", "strobe",
                         table=table(STROBE, **{"Largest step": row("Largest step", "4.05", "ps",
                                                                    where="ff temp=105")}))
        with self.assertRaisesRegex(crossed_table.TableError, "judged at ff, not ss"):
            self.render("ss_res_low-strobe")

    def test_arguments_that_are_not_one_point(self):
        for arguments in ("--at temp=105", "--corner ss,ff", "--corner xx",
                          "--corner ss --at temp=-40,105", "--corner ss --at temp=hot",
                          "--corner ss --at temp=105 --at temp=-40", "--corner ss -j",
                          "--corner ss --corner ff"):
            self.folders.run("ss_res_low", "strobe", table=table(STROBE), arguments=arguments)
            with self.assertRaises(crossed_table.TableError, msg=arguments):
                self.render("ss_res_low-strobe")

    def test_missing_config_is_an_error(self):
        with self.assertRaisesRegex(crossed_table.TableError, "missing"):
            crossed_table.Config(os.path.join(self.temp.name, "none.toml"))
        os.remove(os.path.join(self.temp.name, "limits.toml"))
        with self.assertRaisesRegex(crossed_table.TableError, "limits.toml is missing"):
            crossed_table.Config(os.path.join(self.temp.name, "huadq.toml"), root=self.temp.name)

    def test_garbled_config_is_an_error(self):
        path = os.path.join(self.temp.name, "garbled.toml")
        with open(path, "w") as handle:
            handle.write("[[spec]\nname = \n")
        with self.assertRaises(crossed_table.TableError):
            crossed_table.Config(path)

    def test_bad_plan_is_an_error(self):
        with self.assertRaises(crossed_table.TableError):
            crossed_table.parse_plan("ss_cold")
        with self.assertRaises(crossed_table.TableError):
            crossed_table.parse_plan("")


if __name__ == "__main__":
    unittest.main()
