# ---------------------------------------------------------------------------
# test_flow.py : parsers of the flow bench
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DONE = "[INFO DRT-0198] Complete detail routing.\n"
SLOW_SETUP_PS, SLOW_HOLD_PS = 16.86, 16.33     # the slow-corner case, from its last lines
ROUTE_WALL_S, ROUTE_CPU_S = 573.02, 1021.56      # the timed route case, from its time line
GRT_SLOW_PS, GRT_FAST_PS = 24.71, 117.24          # the global-route timing case, its last lines


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Detailed-route log
# ---------------------------------------------------------------------------

class RouteViolations(unittest.TestCase):

    def test_last_count_of_a_route_log(self):
        self.assertEqual(flow.route_violations(case("flow_route.log")), 0)

    def test_last_count_wins_in_both_orders(self):
        first = "[INFO DRT-0199]   Number of violations = 467.\n"
        last = "[INFO DRT-0199]   Number of violations = 3.\n"
        self.assertEqual(flow.route_violations(first + last + DONE), 3)
        self.assertEqual(flow.route_violations(last + first + DONE), 467)

    def test_count_after_the_end_is_ignored(self):
        text = ("[INFO DRT-0199]   Number of violations = 2.\n" + DONE
                + "[INFO DRT-0199]   Number of violations = 0.\n")
        self.assertEqual(flow.route_violations(text), 2)

    def test_progress_lines_are_not_counts(self):
        with self.assertRaises(FlowError):
            flow.route_violations("    Completing 100% with 257 violations.\n" + DONE)

    def test_log_cut_short_fails(self):
        self.assertIn("Number of violations = 54.", case("flow_route_garbled.log"))
        with self.assertRaises(FlowError):
            flow.route_violations(case("flow_route_garbled.log"))

    def test_garbled_count_fails(self):
        with self.assertRaises(FlowError):
            flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n" + DONE)

    def test_empty_log_fails(self):
        with self.assertRaises(FlowError):
            flow.route_violations("")


# ---------------------------------------------------------------------------
# Stage time of the detailed route
# ---------------------------------------------------------------------------

class StageTimes(unittest.TestCase):

    def test_route_log(self):
        self.assertEqual(flow.route_violations(case("flow_route_timed.log")), 0)
        wall_s, cpu_s = flow.stage_times(case("flow_route_timed.log"))
        self.assertAlmostEqual(wall_s, ROUTE_WALL_S, places=2)
        self.assertAlmostEqual(cpu_s, ROUTE_CPU_S, places=2)

    def test_minutes_and_hours(self):
        line = "Elapsed time: {}[h:]min:sec. CPU time: user 1250.10 sys 3.20 (99%). Peak memory: 1KB.\n"
        self.assertAlmostEqual(flow.stage_times(line.format("20:53.12"))[0], 1253.12, places=6)
        self.assertAlmostEqual(flow.stage_times(line.format("1:02:03"))[0], 3723.0, places=6)
        self.assertAlmostEqual(flow.stage_times(line.format("0:59.50"))[1], 1253.3, places=6)

    def test_wall_and_cpu_not_swapped(self):
        text = ("Elapsed time: 1:00.00[h:]min:sec. CPU time: user 200.00 sys 40.00 (400%). "
                "Peak memory: 1KB.\n")
        self.assertEqual(flow.stage_times(text), (60.0, 240.0))

    def test_route_log_without_time_fails(self):
        with self.assertRaises(FlowError):
            flow.stage_times(case("flow_route.log"))
        with self.assertRaises(FlowError):
            flow.stage_times("")

    def test_garbled_time_fails(self):
        with self.assertRaises(FlowError):
            flow.stage_times(case("flow_route_time_garbled.log"))
        line = "Elapsed time: {}[h:]min:sec. CPU time: user {} sys 0.50 (99%). Peak memory: 1KB.\n"
        for wall, user in (("1:2:3:4", "1.0"), ("1:00", "1.0"), ("x:00.00", "1.0"),
                           ("1:00.00", "-1.0"), ("1:00.00", "1.0.0"), ("1:00.00", "nan")):
            with self.subTest(wall=wall, user=user), self.assertRaises(FlowError):
                flow.stage_times(line.format(wall, user))

    def test_two_time_lines_fail(self):
        line = "Elapsed time: 1:00.00[h:]min:sec. CPU time: user 1.00 sys 0.50 (99%). Peak memory: 1KB.\n"
        with self.assertRaises(FlowError):
            flow.stage_times(line + line)


# ---------------------------------------------------------------------------
# Derate from the final SDC
# ---------------------------------------------------------------------------

class Derate(unittest.TestCase):

    def test_final_sdc(self):
        self.assertAlmostEqual(flow.derate_pct(case("flow_final.sdc")), 5.0, places=6)

    def test_smaller_side_wins_in_both_orders(self):
        early_small = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
        late_small = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n"
        self.assertAlmostEqual(flow.derate_pct(early_small), 3.0, places=6)
        self.assertAlmostEqual(flow.derate_pct(late_small), 3.0, places=6)

    def test_factor_two(self):
        text = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n"
        self.assertAlmostEqual(flow.derate_pct(text), 10.0, places=6)

    def test_swapped_derate_fails(self):
        text = "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
        with self.assertRaises(FlowError):
            flow.derate_pct(text)

    def test_missing_side_fails(self):
        with self.assertRaises(FlowError):
            flow.derate_pct("set_timing_derate -late 1.0500\n")
        with self.assertRaises(FlowError):
            flow.derate_pct("create_clock -name clk2 -period 500.0000 [get_ports {clk2}]\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(FlowError):
            flow.derate_pct("set_timing_derate -early\nset_timing_derate -late 1.05\n")

    def test_project_sdc_carries_the_derate(self):
        self.assertGreaterEqual(flow.derate_pct((ROOT / "flow" / "gert_logic.sdc").read_text()),
                                5.0)


# ---------------------------------------------------------------------------
# OpenSTA session of one corner
# ---------------------------------------------------------------------------

class Slack(unittest.TestCase):

    def test_slow_session(self):
        figures = flow.sta_figures(case("flow_sta_slow.log"), "slow")
        self.assertAlmostEqual(figures["setup_slack_ps"], SLOW_SETUP_PS, places=2)
        self.assertAlmostEqual(figures["hold_slack_ps"], SLOW_HOLD_PS, places=2)

    def test_setup_and_hold_not_swapped(self):
        text = "corner = fast\nsetup_slack_ps = 120.50\nhold_slack_ps = -7.25\n"
        self.assertEqual(flow.sta_figures(text, "fast"),
                         {"setup_slack_ps": 120.5, "hold_slack_ps": -7.25})

    def test_swapped_corner_fails(self):
        with self.assertRaises(FlowError):
            flow.sta_figures(case("flow_sta_slow.log"), "fast")

    def test_missing_figure_fails(self):
        with self.assertRaises(FlowError):
            flow.sta_figures("corner = slow\nsetup_slack_ps = 12.00\n", "slow")

    def test_repeated_figure_fails(self):
        text = "corner = slow\nsetup_slack_ps = 1.00\nsetup_slack_ps = 2.00\nhold_slack_ps = 3.00\n"
        with self.assertRaises(FlowError):
            flow.sta_figures(text, "slow")

    def test_untimed_corner_fails(self):
        text = "corner = slow\nsetup_slack_ps = 1e+30\nhold_slack_ps = 1e+30\n"
        with self.assertRaises(FlowError):
            flow.sta_figures(text, "slow")

    def test_unconstrained_input_fails(self):
        text = ("corner = slow\nWarning: There is 1 input port missing set_input_delay.\n"
                "  por_n\nsetup_slack_ps = 12.00\nhold_slack_ps = 3.00\n")
        with self.assertRaises(FlowError):
            flow.sta_figures(text, "slow")

    def test_garbled_value_fails(self):
        text = "corner = slow\nsetup_slack_ps = 12.0.1\nhold_slack_ps = 3.00\n"
        with self.assertRaises(FlowError):
            flow.sta_figures(text, "slow")


# ---------------------------------------------------------------------------
# Global-route timing and the stop before the detailed route
# ---------------------------------------------------------------------------

class GlobalRoute(unittest.TestCase):

    def test_session_log(self):
        self.assertEqual(flow.grt_figures(case("flow_grt_timing.log")),
                         {"grt_setup_slack_slow_ps": GRT_SLOW_PS,
                          "grt_setup_slack_fast_ps": GRT_FAST_PS})

    def test_corners_not_swapped(self):
        text = "grt_setup_slack_fast_ps = 50.00\ngrt_setup_slack_slow_ps = -12.50\n"
        self.assertEqual(flow.grt_figures(text),
                         {"grt_setup_slack_slow_ps": -12.5, "grt_setup_slack_fast_ps": 50.0})

    def test_missing_corner_fails(self):
        with self.assertRaises(FlowError):
            flow.grt_figures("grt_setup_slack_slow_ps = 24.71\n")

    def test_repeated_corner_fails(self):
        text = case("flow_grt_timing.log") + "grt_setup_slack_slow_ps = 30.00\n"
        with self.assertRaises(FlowError):
            flow.grt_figures(text)

    def test_garbled_value_fails(self):
        with self.assertRaises(FlowError):
            flow.grt_figures("grt_setup_slack_slow_ps = 24.7.1\ngrt_setup_slack_fast_ps = 1.00\n")

    def test_untimed_corner_fails(self):
        with self.assertRaises(FlowError):
            flow.grt_figures("grt_setup_slack_slow_ps = 1e+30\ngrt_setup_slack_fast_ps = 1.00\n")

    def test_empty_log_fails(self):
        with self.assertRaises(FlowError):
            flow.grt_figures("")

    def test_met_setup_routes_on(self):
        self.assertEqual(flow.failed_early(flow.grt_figures(case("flow_grt_timing.log"))), {})
        self.assertEqual(flow.failed_early({"grt_setup_slack_slow_ps": 0.0,
                                            "grt_setup_slack_fast_ps": 0.0}), {})

    def test_failed_corner_stops_in_both_orders(self):
        slow = {"grt_setup_slack_slow_ps": -35.99, "grt_setup_slack_fast_ps": 113.49}
        fast = {"grt_setup_slack_slow_ps": 20.0, "grt_setup_slack_fast_ps": -3.0}
        self.assertEqual(flow.failed_early(slow), {"setup_slack_slow_ps": -35.99})
        self.assertEqual(flow.failed_early(fast), {"setup_slack_fast_ps": -3.0})

    def test_project_script_prints_every_corner(self):
        script = (ROOT / "flow" / "grt_timing.tcl").read_text()
        self.assertIn("grt_setup_slack_${corner}_ps", script)
        self.assertIn("estimate_parasitics -global_routing", script)


# ---------------------------------------------------------------------------
# Configuration and missing results
# ---------------------------------------------------------------------------

class Results(unittest.TestCase):

    def test_make_list(self):
        text = "SLOW_LIB_FILES: /a/x.lib /a/y.lib.gz\n"
        self.assertEqual(flow.make_list(text, "SLOW_LIB_FILES"), ["/a/x.lib", "/a/y.lib.gz"])
        with self.assertRaises(FlowError):
            flow.make_list("SLOW_LIB_FILES: \n", "SLOW_LIB_FILES")
        with self.assertRaises(FlowError):
            flow.make_list(text, "FAST_LIB_FILES")

    def test_missing_results_fail(self):
        with tempfile.TemporaryDirectory() as work, tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FlowError):
                flow.judge(Path(folder), Path(work))

    def test_work_area_follows_the_sign_off(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/tmp/signoff/flow_tt"}):
            self.assertEqual(flow.work_area(), Path("/tmp/signoff/flow_tt/flow"))
        with mock.patch.dict(os.environ):
            os.environ.pop("SIGNOFF_DIR", None)
            self.assertEqual(flow.work_area(), ROOT / "build" / "flow")

    def test_missing_final_files_fail(self):
        with tempfile.TemporaryDirectory() as results, tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FlowError):
                flow.time_corner("slow", [], Path(results), Path(folder))


if __name__ == "__main__":
    unittest.main()
