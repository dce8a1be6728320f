#!/usr/bin/env python3
# ======================================================================
# test_flow.py : flow bench figures from written report excerpts
# ======================================================================

import os
import sys
import unittest

HERE  = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "cases", "flow")
sys.path.insert(0, os.path.abspath(os.path.join(HERE, "..", "..", "bench")))

import flow  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Corner(unittest.TestCase):

    def test_known_figures(self):
        found = flow.corner(case("time_slow.log"))
        self.assertEqual(found["clk_word_period_ps"], 2000.0)
        self.assertEqual(found["clk_rx_period_ps"], 500.0)
        self.assertEqual(found["unconstrained_endpoints"], 0)
        self.assertAlmostEqual(found["setup_slack_ps"], 41.25)
        self.assertAlmostEqual(found["hold_slack_ps"], 88.4)

    def test_sdc_warning_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "datapath_only"):
            flow.corner(case("time_warned.log"))

    def test_cut_log_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "hold_slack_ps"):
            flow.corner(case("time_cut.log"))

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "0.5ns"):
            flow.corner(case("time_garbled.log"))

    def test_no_sdc_read_fails(self):
        text = case("time_slow.log").replace("sdc_read: end\n", "")
        with self.assertRaises(flow.FlowError):
            flow.corner(text)

    def test_nothing_timed_fails(self):
        text = case("time_slow.log").replace("setup_slack_ps = 41.250", "setup_slack_ps = 1e+42")
        with self.assertRaisesRegex(flow.FlowError, "infinite"):
            flow.corner(text)


class Crossings(unittest.TestCase):

    def test_known_bounds(self):
        found = flow.corner(case("time_slow.log"))
        self.assertEqual(found["crossing_word_tx_bound_ps"], 500.0)
        self.assertEqual(found["crossing_fifo_entries_bound_ps"], 1400.0)
        self.assertEqual(found["crossing_gray_pointer_bound_ps"], 500.0)
        self.assertEqual(found["crossing_reset_bound_ps"], 500.0)
        self.assertEqual(found["crossing_word_tx_paths"], 17)
        self.assertEqual(found["crossing_fifo_entries_paths"], 128)

    def test_false_path_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "word_tx has no timed path"):
            flow.corner(case("time_no_crossing.log"))

    def test_missing_bound_fails(self):
        text = case("time_slow.log").replace("crossing_gray_pointer_bound_ps = 500.000\n", "")
        with self.assertRaisesRegex(flow.FlowError, "crossing_gray_pointer_bound_ps"):
            flow.corner(text)

    def test_missing_count_fails(self):
        text = case("time_slow.log").replace("crossing_reset_paths = 4\n", "")
        with self.assertRaisesRegex(flow.FlowError, "crossing_reset_paths"):
            flow.corner(text)

    def test_bound_of_no_max_delay_fails(self):
        text = case("time_slow.log").replace("crossing_fifo_entries_bound_ps = 1400.000",
                                             "crossing_fifo_entries_bound_ps = none")
        with self.assertRaisesRegex(flow.FlowError, "unparsed.*fifo_entries"):
            flow.corner(text)

    def test_garbled_bound_fails(self):
        text = case("time_slow.log").replace("crossing_word_tx_bound_ps = 500.000",
                                             "crossing_word_tx_bound_ps = 0.5ns")
        with self.assertRaisesRegex(flow.FlowError, "0.5ns"):
            flow.corner(text)


class Worst(unittest.TestCase):

    def setUp(self):
        self.slow = flow.corner(case("time_slow.log"))
        self.fast = flow.corner(case("time_fast.log"))

    def test_worse_corner_either_order(self):
        for corners in ({"slow": self.slow, "fast": self.fast},
                        {"fast": self.fast, "slow": self.slow}):
            result = flow.worst(corners)
            self.assertAlmostEqual(result["setup_slack_ns"], 0.04125)
            self.assertAlmostEqual(result["hold_slack_ns"], 0.0126)
            self.assertEqual(result["unconstrained_endpoints"], 2)
            self.assertEqual(result["clk_tx_period_ps"], 500.0)
            self.assertEqual(result["crossing_fifo_entries_bound_ps"], 1400.0)
            self.assertEqual(result["crossing_word_tx_paths"], 16)
            self.assertEqual(result["crossing_reset_paths"], 4)

    def test_bounds_must_agree(self):
        other = dict(self.fast, crossing_word_tx_bound_ps=2000.0)
        with self.assertRaisesRegex(flow.FlowError, "word_tx"):
            flow.worst({"slow": self.slow, "fast": other})

    def test_periods_must_agree(self):
        other = dict(self.fast, clk_rx_period_ps=0.5)
        with self.assertRaisesRegex(flow.FlowError, "clk_rx"):
            flow.worst({"slow": self.slow, "fast": other})

    def test_no_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst({})


class Early(unittest.TestCase):

    def setUp(self):
        self.result = flow.worst({"slow": flow.corner(case("time_slow.log")),
                                  "fast": flow.corner(case("time_slow.log"))})

    def test_clean_passes(self):
        self.assertEqual(flow.unheld(self.result), [])

    def test_loose_entries_fail(self):
        result = dict(self.result, crossing_fifo_entries_bound_ps=2000.0)
        self.assertEqual(flow.unheld(result), ["crossing fifo_entries bound 2000 ps, not 1400"])

    def test_entries_at_the_sweep_only_bound_fail(self):
        result = dict(self.result, crossing_fifo_entries_bound_ps=1500.0)
        self.assertEqual(flow.unheld(result), ["crossing fifo_entries bound 1500 ps, not 1400"])

    def test_tight_gray_pointer_fails(self):
        result = dict(self.result, crossing_gray_pointer_bound_ps=250.0)
        self.assertEqual(flow.unheld(result), ["crossing gray_pointer bound 250 ps, not 500"])

    def test_period_in_ns_fails(self):
        result = dict(self.result, clk_rx_period_ps=0.5)
        self.assertEqual(flow.unheld(result), ["clk_rx period 0.5 ps, not 500"])

    def test_one_dq_of_entries_cut_fails(self):
        result = dict(self.result, crossing_fifo_entries_paths=112)
        self.assertEqual(flow.unheld(result), ["crossing fifo_entries 112 paths, not 128"])

    def test_one_gray_bit_cut_fails(self):
        result = dict(self.result, crossing_gray_pointer_paths=1)
        self.assertEqual(flow.unheld(result), ["crossing gray_pointer 1 paths, not 2"])

    def test_unmerged_word_fails(self):
        result = dict(self.result, crossing_word_tx_paths=129)
        self.assertEqual(flow.unheld(result), ["crossing word_tx 129 paths, not 17"])

    def test_fewer_paths_at_one_corner_fails(self):
        fast = dict(flow.corner(case("time_fast.log")), unconstrained_endpoints=0)
        for corners in ({"slow": flow.corner(case("time_slow.log")), "fast": fast},
                        {"fast": fast, "slow": flow.corner(case("time_slow.log"))}):
            self.assertEqual(flow.unheld(flow.worst(corners)), ["crossing word_tx 16 paths, not 17"])

    def test_every_crossing_has_a_count(self):
        self.assertEqual(sorted(flow.PATHS), sorted(flow.CROSSINGS))


class Route(unittest.TestCase):

    def test_known_count(self):
        self.assertEqual(flow.route_violations(case("route_drc.rpt"), case("route.log")), 2)

    def test_clean(self):
        self.assertEqual(flow.route_violations(case("route_clean.rpt"), case("route_clean.log")), 0)

    def test_missing_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(None, case("route.log"))

    def test_report_and_log_disagree(self):
        with self.assertRaisesRegex(flow.FlowError, "lists 0"):
            flow.route_violations(case("route_clean.rpt"), case("route.log"))

    def test_unfinished_route_fails(self):
        log = case("route.log").replace("Complete detail routing.", "")
        with self.assertRaises(flow.FlowError):
            flow.route_violations(case("route_drc.rpt"), log)


class Stages(unittest.TestCase):

    def test_elapsed(self):
        self.assertAlmostEqual(flow.elapsed(case("route.log")), 247.31)
        self.assertAlmostEqual(flow.elapsed(case("route_clean.log")), 3723.5)

    def test_stage_minutes(self):
        logs = {"1_2_yosys.log": "Elapsed time: 1:09.56[h:]min:sec.",
                "1_synth.log": "Elapsed time: 0:10.44[h:]min:sec.",
                "2_1_floorplan.log": "Elapsed time: 0:30.00[h:]min:sec.",
                "3_3_place_gp.log": "Elapsed time: 2:00.00[h:]min:sec.",
                "4_1_cts.log": "Elapsed time: 0:45.00[h:]min:sec.",
                "5_1_grt.log": "Elapsed time: 1:00.00[h:]min:sec.",
                "5_2_route.log": case("route.log"),
                "6_report.log": "Elapsed time: 0:30.00[h:]min:sec."}
        result = flow.stage_minutes(logs)
        self.assertAlmostEqual(result["synthesis_minutes"], 80.0 / 60)
        self.assertAlmostEqual(result["detailed_route_minutes"], 247.31 / 60)
        self.assertAlmostEqual(result["flow_minutes"], (80.0 + 30 + 120 + 45 + 60 + 247.31 + 30) / 60)

    def test_missing_stage_fails(self):
        logs = {"1_synth.log": "Elapsed time: 0:10.44[h:]min:sec.",
                "2_1_floorplan.log": "Elapsed time: 0:30.00[h:]min:sec.",
                "3_3_place_gp.log": "Elapsed time: 2:00.00[h:]min:sec."}
        with self.assertRaisesRegex(flow.FlowError, "cts"):
            flow.stage_minutes(logs)

    def test_log_without_time_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.elapsed("[INFO DRT-0198] Complete detail routing.")


if __name__ == "__main__":
    unittest.main()
