#!/usr/bin/env python3
# ======================================================================
# test_wire_table.py : wire load table from made-up run folders
# ======================================================================

import contextlib
import io
import os
import sys
import tempfile
import unittest

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench")
sys.path.insert(0, os.path.abspath(BENCH))

import wire_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"

# Known values at tt: (row, unit, values at 0.15 fF, values at 0.3 fF).
# The picked end is placed first in one list and last in the other. The
# strobe step changes by 1.153 but by 1.16 between its rounded cells.
KNOWN = {
    "driver": [("zout_pullup",   "ohm", [49.0, 48.9, 49.5], [49.0, 49.3, 48.8]),
               ("zout_pulldown", "ohm", [49.1, 49.2],       [49.2, 49.1]),
               ("swing",         "mV",  [252.2, 250.9],     [251.0, 252.4]),
               ("deemph_max",    "dB",  [6.02, 6.01],       [6.00, 6.02]),
               ("deemph_step",   "dB",  [2.45, 2.50],       [2.55, 2.49]),
               ("zq_range_ss",   "",    [0],                [0])],
    "strobe": [("strobe_step",   "ps",  [2.82, 3.3031],     [4.4561, 2.90]),
               ("strobe_range",  "ps",  [330.9, 377.9],     [390.0, 340.5]),
               ("strobe_idle",   "",    [0, 0],             [0, 0])],
    "model":  [("training_time", "clocks", [1745],          [1801]),
               ("margin_time",   "UI",  [0.571],            [0.550]),
               ("margin_voltage", "mV", [40.2],             [38.1])],
    "lane":   [("lane_errors",   "",    [0],                [0]),
               ("eye_height",    "mV",  [89.4],             [85.1]),
               ("eye_width",     "UI",  [0.906],            [0.894]),
               ("energy",        "pJ/bit", [0.460],         [0.471]),
               ("model_eye_height", "%", [1.1],             [2.4]),
               ("model_eye_width", "%", [0.4],              [0.2]),
               ("model_phase",   "UI",  [0.024],            [0.031])],
}

EXPECTED = {
    "Pull-up impedance (ohm)":           ("48.90 to 49.50", "48.80 to 49.30", "-0.10 and -0.20"),
    "Pull-down impedance (ohm)":         ("49.10 to 49.20", "49.10 to 49.20", "0.00 and 0.00"),
    "DC swing at the ODT (mV)":          ("250.9 to 252.2", "251.0 to 252.4", "+0.1 and +0.2"),
    "Largest de-emphasis (dB)":          ("6.01", "6.00", "-0.01"),
    "Largest de-emphasis step (dB)":     ("2.50", "2.55", "+0.05"),
    "Largest strobe delay step (ps)":    ("3.30", "4.46", "+1.16"),
    "Strobe delay range (ps)":           ("330.9", "340.5", "+9.6"),
    "Lane bit errors":                   ("0", "0", "0"),
    "Eye height (mV)":                   ("89.4", "85.1", "-4.3"),
    "Eye width (UI)":                    ("0.906", "0.894", "-0.012"),
    "Timing margin at 1e-12 (UI)":       ("0.571", "0.550", "-0.021"),
    "Voltage margin at 1e-12 (mV)":      ("40.2", "38.1", "-2.1"),
    "Training (word clocks)":            ("1,745", "1,801", "+56"),
    "Energy (pJ/bit)":                   ("0.460", "0.471", "+0.011"),
    "Model eye height error (%)":        ("1.1", "2.4", "+1.3"),
    "Model eye width error (%)":         ("0.4", "0.2", "-0.2"),
    "Trained instant from eye centre (UI)": ("0.024", "0.031", "+0.007"),
}

LANE_LOG_TAIL = ["block runs done", "zq: replica sweep code 4 still moving by 0.057 mV",
                 "error: ZQ replica sweep not settled"]


# ----------------------------------------------------------------------
# Made-up runs
# ----------------------------------------------------------------------

def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def make_run(root, bench, corner, load, rows, console="", commit="abc1234", values=True):
    folder = os.path.join(root, wire_table.folder_name(bench, corner, load))
    write(os.path.join(folder, "run.txt"),
          f"bench = {bench}\ncorner = {corner}\nwire_cap = {load:g}\ncommit = {commit}\n"
          f"command = signoff sim signoff/huadq.toml {bench} --corner {corner} --at wire_cap={load:g}\n"
          f"exit = 1\nuser_s = 60.0\nsystem_s = 30.0\n")
    write(os.path.join(folder, "console.log"), console)
    values_path = os.path.join(folder, "spec", "values.csv")
    if os.path.exists(values_path):
        os.remove(values_path)
    if values:
        lines = [HEADER]
        for row, unit, numbers in rows:
            for index, number in enumerate(numbers):
                lines.append(f"{row},{corner} temp={index} wire_cap={load:g},{number},{unit},schematic\n")
        write(os.path.join(folder, "spec", "values.csv"), "".join(lines))
    return folder


def make_known(root):
    for bench, rows in KNOWN.items():
        for position, load in enumerate(wire_table.LOADS):
            make_run(root, bench, "tt", load, [(row, unit, pair[position]) for row, unit, *pair in rows])


def parse_tables(text):
    """The rows of every list-table, header rows included."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[6:].strip())
    return rows


def generate(root, corners="tt"):
    out = os.path.join(root, "wire_loads.rst")
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
        status = wire_table.main(["--runs", root, "--corners", corners, "--out", out])
    text = open(out).read() if os.path.exists(out) else None
    return status, text, errors.getvalue()


def figure_rows(text, corner="tt"):
    return {row[0]: row for row in parse_tables(text) if len(row) == 8 and row[1] == corner}


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

class KnownAnswers(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        make_known(self.scratch.name)
        self.status, self.text, self.errors = generate(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_writes_the_table(self):
        self.assertEqual(self.status, 0, self.errors)
        self.assertTrue(self.text.startswith(".. generated by make wire-loads (bench/wire_table.py)"))

    def test_every_figure_at_both_loads(self):
        rows = figure_rows(self.text)
        for label, (single, double, change) in EXPECTED.items():
            with self.subTest(label):
                self.assertEqual(rows[label][2:5], [single, double, change])

    def test_run_commit_and_source(self):
        rows = figure_rows(self.text)
        self.assertEqual(rows["Eye height (mV)"][5:], ["lane", "abc1234", "transistors"])
        self.assertEqual(rows["Timing margin at 1e-12 (UI)"][5:], ["model", "abc1234", "model"])
        self.assertEqual(rows["Model eye width error (%)"][7], "model against transistors")

    def test_corners_not_run(self):
        for corner in ("ss", "ff"):
            rows = figure_rows(self.text, corner)
            self.assertEqual(rows["Eye height (mV)"][2:4], ["not run", "not run"])
            self.assertNotIn("Energy (pJ/bit)", rows)

    def test_cpu_of_each_run(self):
        runs = [row for row in parse_tables(self.text) if len(row) == 6 and row[1] == "tt"]
        self.assertEqual(len(runs), 8)
        self.assertTrue(all(row[4] == "1.5" and row[5] == "every figure" for row in runs), runs)

    def test_headers_name_the_loads(self):
        header = parse_tables(self.text)[0]
        self.assertEqual(header[2:4], ["0.15 fF", "0.30 fF"])


# ----------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------

class FailedRuns(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = self.scratch.name
        make_known(self.root)

    def tearDown(self):
        self.scratch.cleanup()

    def test_failed_rows_are_recorded(self):
        load = wire_table.LOADS[1]
        folder = os.path.join(self.root, wire_table.folder_name("lane", "tt", load))
        log = os.path.join(folder, "spec", "lane", "tt", "command.log")
        write(log, "\n".join(LANE_LOG_TAIL) + "\n\n")
        console = "".join(f"row {row}, not measured: 1 of 1 runs gave no value: at tt wire_cap=3e-16, "
                          f"the command failed; see {log}\n" for row, *_ in KNOWN["lane"])
        make_run(self.root, "lane", "tt", load, [], console=console)

        status, text, errors = generate(self.root)
        self.assertEqual(status, 0, errors)
        rows = figure_rows(text)
        for label in ("Eye height (mV)", "Energy (pJ/bit)", "Trained instant from eye centre (UI)"):
            self.assertEqual(rows[label][3:5], ["failed (1)", ""])
        self.assertEqual(rows["Eye height (mV)"][2], "89.4")
        self.assertIn("the command failed", text)
        for line in LANE_LOG_TAIL:
            self.assertIn("   " + line, text)
        runs = {(row[0], row[2]): row for row in parse_tables(text) if len(row) == 6 and row[1] == "tt"}
        self.assertEqual(runs["lane", "0.30 fF"][5], "failed")
        self.assertEqual(runs["lane", "0.15 fF"][5], "every figure")

    def test_run_without_values(self):
        make_run(self.root, "model", "tt", wire_table.LOADS[0], [], values=False,
                 console="starting\nTraceback (most recent call last)\nKeyError: 'wire_cap'\n")
        status, text, errors = generate(self.root)
        self.assertEqual(status, 0, errors)
        rows = figure_rows(text)
        self.assertEqual(rows["Training (word clocks)"][2:5], ["failed (1)", "1,801", ""])
        self.assertIn("KeyError: 'wire_cap'", text)

    def test_one_row_missing(self):
        rows = [(row, unit, pair[0]) for row, unit, *pair in KNOWN["strobe"] if row != "strobe_step"]
        make_run(self.root, "strobe", "tt", wire_table.LOADS[0], rows,
                 console="row strobe_step, not measured: at tt temp=105 wire_cap=1.5e-16, no line\n")
        status, text, errors = generate(self.root)
        self.assertEqual(status, 0, errors)
        self.assertEqual(figure_rows(text)["Largest strobe delay step (ps)"][2], "failed (1)")
        self.assertEqual(figure_rows(text)["Strobe delay range (ps)"][2], "330.9")


# ----------------------------------------------------------------------
# Inputs that must stop the table
# ----------------------------------------------------------------------

class BadInputs(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = self.scratch.name
        make_known(self.root)
        self.values = os.path.join(self.root, wire_table.folder_name("lane", "tt", wire_table.LOADS[0]),
                                   "spec", "values.csv")

    def tearDown(self):
        self.scratch.cleanup()

    def assertRefused(self, corners="tt"):
        status, text, errors = generate(self.root, corners)
        self.assertNotEqual(status, 0)
        self.assertIsNone(text)
        self.assertIn("error:", errors)

    def test_missing_run(self):
        os.remove(os.path.join(self.root, wire_table.folder_name("driver", "tt", wire_table.LOADS[1]), "run.txt"))
        self.assertRefused()

    def test_corner_asked_but_not_run(self):
        self.assertRefused("tt ss")

    def test_unknown_corner(self):
        self.assertRefused("tt xx")

    def test_garbled_header(self):
        write(self.values, "row;where;value\n")
        self.assertRefused()

    def test_garbled_value(self):
        write(self.values, HEADER + "eye_height,tt wire_cap=1.5e-16,8x.4,mV,schematic\n")
        self.assertRefused()

    def test_short_line(self):
        write(self.values, HEADER + "eye_height,tt wire_cap=1.5e-16,89.4\n")
        self.assertRefused()

    def test_value_of_another_load(self):
        write(self.values, HEADER + "eye_height,tt wire_cap=3e-16,89.4,mV,schematic\n")
        self.assertRefused()

    def test_value_of_another_corner(self):
        write(self.values, HEADER + "eye_height,ss wire_cap=1.5e-16,89.4,mV,schematic\n")
        self.assertRefused()

    def test_wrong_unit(self):
        write(self.values, HEADER + "eye_height,tt wire_cap=1.5e-16,0.0894,V,schematic\n")
        self.assertRefused()

    def test_garbled_run_file(self):
        path = os.path.join(self.root, wire_table.folder_name("model", "tt", wire_table.LOADS[1]), "run.txt")
        write(path, open(path).read().replace("user_s = 60.0", "user_s = lots"))
        self.assertRefused()

    def test_run_file_of_another_load(self):
        path = os.path.join(self.root, wire_table.folder_name("model", "tt", wire_table.LOADS[1]), "run.txt")
        write(path, open(path).read().replace("wire_cap = 3e-16", "wire_cap = 1.5e-16"))
        self.assertRefused()

    def test_missing_console(self):
        os.remove(os.path.join(self.root, wire_table.folder_name("strobe", "tt", wire_table.LOADS[0]), "console.log"))
        self.assertRefused()


if __name__ == "__main__":
    unittest.main()
