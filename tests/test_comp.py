# ---------------------------------------------------------------------------
# test_comp.py : offset search, statistics and decision time of comp.py
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")
sys.path.insert(0, BENCH)
import comp     # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD   = 0.7
HIGH  = (0.7, 4e-9, 0.7, 2e-9)        # q, qb, sp, sn
LOW   = (1e-6, 0.699999, 1e-6, 0.699999)


def bisection(trip, centre=0.0, span=6e-3, steps=8):
    """Decisions of an ideal comparator whose q turns high above trip."""
    lo, hi, found = centre - span, centre + span, []
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        high = mid > trip
        found.append((mid,) + (HIGH if high else LOW))
        lo, hi = (lo, mid) if high else (mid, hi)
    return found


# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------

class Offsets(unittest.TestCase):

    def test_known_trip(self):
        offset, width = comp.offset_of(bisection(0.31e-3), VDD)
        self.assertAlmostEqual(offset, -0.31e-3, delta=0.5 * width)
        self.assertLessEqual(width, comp.RESOLUTION)

    def test_sign_follows_the_trip(self):
        above, _ = comp.offset_of(bisection(1.2e-3), VDD)
        below, _ = comp.offset_of(bisection(-1.2e-3), VDD)
        self.assertLess(above, -1.1e-3)
        self.assertGreater(below, 1.1e-3)

    def test_factor_two(self):
        small, _ = comp.offset_of(bisection(0.8e-3), VDD)
        large, _ = comp.offset_of(bisection(1.6e-3), VDD)
        self.assertAlmostEqual(large / small, 2.0, delta=0.06)

    def test_order_of_decisions_does_not_matter(self):
        decisions = bisection(-2.3e-3)
        self.assertEqual(comp.offset_of(decisions, VDD), comp.offset_of(decisions[::-1], VDD))

    def test_coarse_search_fails(self):
        with self.assertRaisesRegex(MeasureError, "wider"):
            comp.offset_of(bisection(0.31e-3, steps=6), VDD)

    def test_pinned_search_fails(self):
        decisions = bisection(7e-3)
        self.assertTrue(comp.pinned(decisions, VDD))
        self.assertFalse(comp.pinned(bisection(0.1e-3), VDD))
        with self.assertRaisesRegex(MeasureError, "never high"):
            comp.offset_of(decisions, VDD)
        with self.assertRaisesRegex(MeasureError, "never low"):
            comp.offset_of(bisection(-7e-3), VDD)

    def test_reversed_decisions_fail(self):
        decisions = [(1e-3,) + LOW, (-1e-3,) + HIGH]
        with self.assertRaisesRegex(MeasureError, "monotonic"):
            comp.offset_of(decisions, VDD, resolution=1.0)

    def test_undecided_output_fails(self):
        decisions = bisection(0.2e-3)
        decisions[3] = (decisions[3][0], 0.35, 0.35, 0.35, 0.35)
        with self.assertRaisesRegex(MeasureError, "undecided"):
            comp.offset_of(decisions, VDD)

    def test_both_outputs_high_fail(self):
        with self.assertRaisesRegex(MeasureError, "undecided"):
            comp.reads_high(0.7, 0.7, 0.7, 0.0, VDD)

    def test_latch_held_low_is_undecided(self):
        self.assertFalse(comp.reads_high(*LOW, VDD))
        with self.assertRaisesRegex(MeasureError, "undecided"):
            comp.reads_high(1e-6, 0.699999, 1e-6, 2e-6, VDD)

    def test_latch_held_high_is_undecided(self):
        self.assertTrue(comp.reads_high(*HIGH, VDD))
        with self.assertRaisesRegex(MeasureError, "undecided"):
            comp.reads_high(0.7, 4e-9, 3e-6, 2e-6, VDD)

    def test_strongarm_against_latch_fails(self):
        for outputs in ((0.7, 4e-9, 1e-6, 0.7), (1e-6, 0.7, 0.7, 1e-6)):
            with self.assertRaisesRegex(MeasureError, "undecided"):
                comp.reads_high(*outputs, VDD)


# ---------------------------------------------------------------------------
# Search logs
# ---------------------------------------------------------------------------

class Logs(unittest.TestCase):

    def test_case_log(self):
        found = comp.parse_decisions((CASES / "comp_search.log").read_text())
        self.assertEqual(sorted(found), [0, 1])
        self.assertEqual(len(found[0]), 8)
        pu, _ = comp.offset_of(found[0], VDD)
        pd, _ = comp.offset_of(found[1], VDD)
        self.assertAlmostEqual(pu, -0.31e-3, delta=0.025e-3)
        self.assertAlmostEqual(pd, 0.52e-3, delta=0.025e-3)

    def test_undecided_logs_fail(self):
        for name, mode in (("comp_undecided_low.log", 0), ("comp_undecided_high.log", 1)):
            found = comp.parse_decisions((CASES / name).read_text())
            comp.offset_of(found[1 - mode], VDD)
            with self.assertRaisesRegex(MeasureError, "undecided"):
                comp.offset_of(found[mode], VDD)

    def test_garbled_log_fails(self):
        with self.assertRaisesRegex(MeasureError, "not numeric"):
            comp.parse_decisions((CASES / "comp_garbled.log").read_text())

    def test_missing_mode_fails(self):
        text = (CASES / "comp_search.log").read_text()
        text = "\n".join(line for line in text.splitlines() if not line.startswith("decision 1"))
        with self.assertRaisesRegex(MeasureError, "no decisions for mode 1"):
            comp.parse_decisions(text)

    def test_short_line_and_unknown_mode_fail(self):
        with self.assertRaisesRegex(MeasureError, "fields"):
            comp.parse_decisions("decision 0 0.001 0.7 0\n")
        with self.assertRaisesRegex(MeasureError, "unknown mode"):
            comp.parse_decisions("decision 2 0.001 0.7 0 0.7 0\n")
        with self.assertRaisesRegex(MeasureError, "not finite"):
            comp.parse_decisions("decision 0 nan 0.7 0 0.7 0\ndecision 1 0 0.7 0 0.7 0\n")

    def test_empty_log_fails(self):
        with self.assertRaises(MeasureError):
            comp.parse_decisions("")

    def test_rerun_log(self):
        text = (CASES / "comp_rerun.log").read_text()
        found = comp.parse_decisions(text)
        self.assertEqual(found, {0: [(1.5e-3, 0.7, 4.28475e-09, 0.699965, 1.65168e-06)],
                                 1: [(-1.5e-3, 1.54675e-06, 0.699999, 1.61269e-06, 0.699963)]})
        self.assertEqual(text.count("rerun"), 2)

    def test_one_mode_of_two(self):
        text = (CASES / "comp_search.log").read_text()
        text = "\n".join(line for line in text.splitlines() if not line.startswith("decision 0"))
        found = comp.parse_decisions(text, modes=(1,))
        self.assertEqual(sorted(found), [1])
        with self.assertRaisesRegex(MeasureError, "unknown mode 1"):
            comp.parse_decisions((CASES / "comp_search.log").read_text(), modes=(0,))


# ---------------------------------------------------------------------------
# Statistics and worst cases
# ---------------------------------------------------------------------------

class Statistics(unittest.TestCase):

    def test_known_set(self):
        mean, sigma, worst = comp.statistics([1e-3, 2e-3, 3e-3, 4e-3])
        self.assertAlmostEqual(mean, 2.5e-3)
        self.assertAlmostEqual(sigma, 1.2909944e-3, places=9)
        self.assertAlmostEqual(worst, 4e-3)

    def test_sigma_scales(self):
        values = np.random.default_rng(5).normal(0.0, 1e-3, 32)
        _, one, _ = comp.statistics(values)
        _, two, _ = comp.statistics(2 * values)
        self.assertAlmostEqual(two / one, 2.0)

    def test_worst_is_a_magnitude_in_both_orders(self):
        self.assertAlmostEqual(comp.statistics([-5e-3, 1e-3])[2], 5e-3)
        self.assertAlmostEqual(comp.statistics([1e-3, -5e-3])[2], 5e-3)

    def test_equal_offsets_on_every_seed_fail(self):
        with self.assertRaisesRegex(MeasureError, "same offset"):
            comp.statistics([0.634e-3] * 32)

    def test_too_few_or_bad_values_fail(self):
        with self.assertRaises(MeasureError):
            comp.statistics([1e-3])
        with self.assertRaises(MeasureError):
            comp.statistics([1e-3, float("nan")])

    def test_combine_picks_the_worse_mode_in_both_orders(self):
        def result(first, second):
            out = {}
            for name, value in zip(("pu", "pd"), (first, second)):
                out.update({f"offset_sigma_{name}_v": value, f"offset_max_{name}_v": value,
                            f"decision_{name}_s": value, f"decision_small_{name}_s": value,
                            f"history_{name}_v": value, f"offset_mean_{name}_v": -value})
            return out
        for first, second in ((1.0, 3.0), (3.0, 1.0)):
            worst = comp.combine(result(first, second))
            for key in ("offset_sigma_v", "offset_max_v", "decision_s", "decision_small_s",
                        "history_v"):
                self.assertEqual(worst[key], 3.0)
            self.assertEqual(worst["offset_mean_v"], -3.0)


# ---------------------------------------------------------------------------
# Decision time
# ---------------------------------------------------------------------------

class DecisionTime(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 1e-9, 1e-12)
        self.clock = np.clip((self.time - 100e-12) / 20e-12, 0, 1) * VDD
        self.q = np.clip((self.time - 220e-12) / 20e-12, 0, 1) * VDD

    def test_known_delay(self):
        self.assertAlmostEqual(comp.decision_time(self.time, self.clock, self.q, VDD), 120e-12,
                               delta=0.01e-12)

    def test_falling_output_fails(self):
        with self.assertRaises(MeasureError):
            comp.decision_time(self.time, self.clock, VDD - self.q, VDD)

    def test_output_before_the_clock_is_not_taken(self):
        early = np.clip((self.time - 50e-12) / 20e-12, 0, 1) * VDD
        with self.assertRaises(MeasureError):
            comp.decision_time(self.time, self.clock, early, VDD)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

class Decks(unittest.TestCase):

    def test_seed_comes_before_the_header(self):
        paths = {"header": Path("header.spice"), "netlist": Path("netlist.spice"), "res_scale": 1.0}
        lines = comp.deck_search(paths, paths["netlist"], VDD, (0.0, 0.0), 6e-3, 8, 7).splitlines()
        self.assertLess(lines.index(".option seed=7"), lines.index(".include header.spice"))

    def test_previous_decision_and_settle(self):
        def points(text):
            numbers = text[text.index("(") + 1:text.index(")")].replace("{vdd}", str(VDD)).split()
            return np.array(numbers, dtype=float).reshape(-1, 2)
        clock = points(comp.clock_wave(10e-9, previous=True))
        rises = [measure.crossing(clock[:, 0], clock[:, 1], VDD / 2, True, after)
                 for after in (0.0, 1e-9)]
        lines = comp.fixture("", 10e-9, 1e3, previous=20e-3)
        step = points(next(line for line in lines if line.startswith("Vprev")))
        change = measure.crossing(step[:, 0], step[:, 1], 10e-3, False, 0.0)
        self.assertAlmostEqual(rises[1] - change, comp.SETTLE, delta=1e-15)
        self.assertAlmostEqual(step[0, 1], 20e-3)
        self.assertAlmostEqual(step[-1, 1], 0.0)
        self.assertLess(rises[0], change)

    def test_nominal_deck_has_no_seed(self):
        paths = {"header": Path("header.spice"), "netlist": Path("netlist.spice"), "res_scale": 1.0}
        self.assertNotIn("seed=", comp.deck_search(paths, paths["netlist"], VDD, (0.0, 0.0),
                                                    6e-3, 8))


    def test_modes_and_early_read(self):
        paths = {"header": Path("header.spice"), "netlist": Path("netlist.spice"), "res_scale": 1.0}
        text = comp.deck_search(paths, paths["netlist"], VDD, (0.0, 0.0), 6e-3, 8, modes=(1,))
        self.assertNotIn("alter vref dc = 0.525", text)
        self.assertIn("alter vref dc = 0.35", text)
        lines = [line.strip() for line in text.splitlines()]
        short = lines.index(f"tran {comp.SEARCH_STEP:g} {comp.SEARCH_SHORT:g}")
        full = lines.index(f"tran {comp.SEARCH_STEP:g} {comp.SEARCH_STOP:g}")
        check = lines.index("if unsettled")
        self.assertLess(short, check)
        self.assertLess(check, full)
        self.assertLess(full, next(index for index, line in enumerate(lines)
                                   if line.startswith("echo decision")))

    def test_early_read_after_a_previous_decision(self):
        paths = {"header": Path("header.spice"), "netlist": Path("netlist.spice"), "res_scale": 1.0}
        text = comp.deck_search(paths, paths["netlist"], VDD, (0.0, 0.0), 1e-3, 6,
                                previous=20e-3)
        stop = comp.SEARCH_STOP + comp.PREVIOUS_HIGH + comp.SETTLE
        self.assertIn(f"tran {comp.SEARCH_STEP:g} {stop - comp.SEARCH_STOP + comp.SEARCH_SHORT:g}",
                      text)
        self.assertIn(f"tran {comp.SEARCH_STEP:g} {stop:g}", text)

    def test_no_redirection_in_let_lines(self):
        paths = {"header": Path("header.spice"), "netlist": Path("netlist.spice"), "res_scale": 1.0}
        decks = [comp.deck_search(paths, paths["netlist"], VDD, (0.0, 0.0), 6e-3, 8),
                 comp.deck_timing(paths, VDD, 0.5, 0.0, 1e-3)]
        for text in decks:
            for line in text.splitlines():
                if line.strip().startswith("let"):
                    self.assertNotRegex(line, "[<>]")

    def test_ladder_source(self):
        self.assertAlmostEqual(comp.ladder_source(0.75, 1.0), 750.0)
        self.assertAlmostEqual(comp.ladder_source(0.5, 1.0), 1000.0)
        self.assertAlmostEqual(comp.ladder_source(0.5, 1.2), 1200.0)

    def test_each_mode_sets_its_ladder_source(self):
        paths = {"header": Path("header.spice"), "netlist": Path("netlist.spice"), "res_scale": 1.2}
        lines = comp.deck_search(paths, paths["netlist"], VDD, (0.0, 0.0), 6e-3, 8).splitlines()
        self.assertLess(lines.index("alter vref dc = 0.525"), lines.index("alter rref = 900"))
        self.assertLess(lines.index("alter vref dc = 0.35"), lines.index("alter rref = 1200"))
        self.assertLess(lines.index("alter rref = 900"), lines.index("alter vref dc = 0.35"))
        timing = comp.deck_timing(paths, VDD, 0.5, 0.0, 1e-3).splitlines()
        self.assertEqual(sum(line.split()[:2] == [f"Rref{copy}", f"ref{copy}"]
                             and line.split()[-1] == "1200"
                             for line in timing for copy in "12"), 2)

    def test_both_inputs_pass_a_switch(self):
        lines = comp.fixture("", 1e-9, 750.0)
        for node in ("inp", "inn"):
            devices = [line.split() for line in lines if line.startswith("N")
                       and line.split()[3] == node]
            self.assertEqual(sorted(device[2] for device in devices), ["0", "vdd"])
            self.assertEqual({device[7] for device in devices}, {f"nfin={comp.SWITCH_FINS}"})

    def test_rail_expression(self):
        self.assertEqual(comp.at_rails(VDD, (("a", True), ("b", False))),
                         "(a gt 0.63) and (b lt 0.07)")
        self.assertEqual(comp.at_rails(1.0, (("b", False), ("a", True))),
                         "(b lt 0.1) and (a gt 0.9)")

    def test_timing_reads_early_and_reruns(self):
        paths = {"header": Path("header.spice"), "netlist": Path("netlist.spice"), "res_scale": 1.0}
        lines = comp.deck_timing(paths, VDD, 0.5, 0.0, 1e-3).splitlines()
        lines = [line.strip() for line in lines]
        short = lines.index(f"tran {comp.TIMING_STEP:g} {comp.TIMING_SHORT:g}")
        full = lines.index(f"tran {comp.TIMING_STEP:g} {comp.TIMING_STOP:g}")
        write = next(index for index, line in enumerate(lines) if line.startswith("wrdata"))
        self.assertLess(short, lines.index("if unsettled"))
        self.assertLess(lines.index("if unsettled"), full)
        self.assertLess(full, write)


# ---------------------------------------------------------------------------
# Staged search
# ---------------------------------------------------------------------------

class IdealRunner:
    """Stands in for ngspice: runs each deck's bisections on an ideal comparator
    whose q turns high above trips[mode], and logs the decisions as ngspice would."""

    def __init__(self, folder, trips):
        self.folder, self.trips, self.decks = Path(folder), trips, []

    def run(self, name, text):
        modes = {f"alter vref dc = {fraction * VDD:.9g}": mode
                 for mode, (_, fraction) in enumerate(comp.MODES)}
        log, mode, lo, hi = [], None, None, None
        for line in text.splitlines():
            line = line.strip()
            if line in modes:
                mode = modes[line]
            elif line.startswith("set lo =") and "$" not in line:
                lo = float(line.split("=")[1])
            elif line.startswith("set hi =") and "$" not in line:
                hi = float(line.split("=")[1])
            elif line.startswith("repeat"):
                for _ in range(int(line.split()[1])):
                    mid = 0.5 * (lo + hi)
                    high = mid > self.trips[mode]
                    outputs = "0.7 4e-09 0.7 2e-09" if high else "1e-06 0.7 1e-06 0.7"
                    log.append(f"decision {mode} {mid:.9g} {outputs}")
                    lo, hi = (lo, mid) if high else (mid, hi)
        self.decks.append((name, sorted({int(line.split()[1]) for line in log})))
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / f"{name}.log").write_text("\n".join(log) + "\n")
        return place


def bracket(trip, centre, span, steps):
    """Final low and high probe of a plain bisection on an ideal comparator."""
    lo, hi = centre - span, centre + span
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        lo, hi = (lo, mid) if mid > trip else (mid, hi)
    return lo, hi


class StagedSearch(unittest.TestCase):

    def offsets(self, trips, centres=(0.0, 0.0)):
        with tempfile.TemporaryDirectory() as folder:
            runner = IdealRunner(folder, trips)
            paths = {"header": Path("header.spice"), "mismatch": Path("mismatch.spice"),
                     "res_scale": 1.0}
            result = comp.seed_offsets(runner, paths, VDD, list(centres), 3)
        return result, runner.decks

    def test_windows_share_the_full_grid(self):
        for window, window_steps, span, steps in (
                (comp.WINDOW, comp.WINDOW_STEPS, comp.RANGE, comp.STEPS),
                (comp.WINDOW, comp.NOMINAL_WINDOW_STEPS, comp.RANGE, comp.NOMINAL_STEPS),
                (comp.HISTORY_WINDOW, comp.HISTORY_WINDOW_STEPS, comp.HISTORY_RANGE,
                 comp.HISTORY_STEPS)):
            cell = 2 * span / 2 ** steps
            self.assertAlmostEqual(2 * window / 2 ** window_steps, cell, delta=1e-12 * cell)
            for trip in np.linspace(-0.95 * window, 0.95 * window, 101) + 0.2e-3 + 0.3 * cell:
                narrow = bracket(trip, 0.2e-3, window, window_steps)
                full = bracket(trip, 0.2e-3, span, steps)
                self.assertAlmostEqual(narrow[0], full[0], delta=1e-6 * cell)
                self.assertAlmostEqual(narrow[1], full[1], delta=1e-6 * cell)

    def test_inside_the_window_one_deck(self):
        (pu, pd), decks = self.offsets((0.61e-3, -1.2e-3))
        self.assertEqual(decks, [("seed03", [0, 1])])
        self.assertAlmostEqual(pu[0], -0.61e-3, delta=0.5 * pu[1])
        self.assertAlmostEqual(pd[0], 1.2e-3, delta=0.5 * pd[1])
        self.assertLessEqual(max(pu[1], pd[1]), comp.RESOLUTION)

    def test_only_the_mode_that_left_reruns(self):
        for trips, pinned in (((3.1e-3, 0.2e-3), 0), ((0.2e-3, -3.1e-3), 1)):
            (pu, pd), decks = self.offsets(trips)
            self.assertEqual(decks, [("seed03", [0, 1]), ("seed03_full", [pinned])])
            self.assertAlmostEqual(pu[0], -trips[0], delta=0.5 * pu[1])
            self.assertAlmostEqual(pd[0], -trips[1], delta=0.5 * pd[1])

    def test_far_trip_goes_wide(self):
        (pu, pd), decks = self.offsets((0.1e-3, 21e-3))
        self.assertEqual(decks, [("seed03", [0, 1]), ("seed03_full", [1]), ("seed03_wide", [1])])
        self.assertAlmostEqual(pd[0], -21e-3, delta=0.5 * pd[1])
        self.assertLessEqual(pd[1], comp.RESOLUTION)

    def test_centre_moves_the_window(self):
        (pu, _), decks = self.offsets((2.4e-3, 2.4e-3), centres=(2e-3, 2e-3))
        self.assertEqual(decks, [("seed03", [0, 1])])
        self.assertAlmostEqual(pu[0], -2.4e-3, delta=0.5 * pu[1])

    def test_beyond_every_stage_fails(self):
        with self.assertRaisesRegex(MeasureError, "never high"):
            self.offsets((0.0, 60e-3))

    def test_result_matches_the_full_search(self):
        for trip in (-1.37e-3, -0.2e-3, 0.05e-3, 0.9e-3, 1.49e-3, 1.51e-3, -4.4e-3):
            (pu, _), _ = self.offsets((trip, 0.0))
            lo, hi = bracket(trip, 0.0, comp.RANGE, comp.STEPS)
            self.assertAlmostEqual(pu[0], -0.5 * (lo + hi), delta=1e-9)
            self.assertAlmostEqual(pu[1], hi - lo, delta=1e-9)


# ---------------------------------------------------------------------------
# Nominal mode
# ---------------------------------------------------------------------------

class Nominal(unittest.TestCase):
    """comp_params with nominal set, its ngspice steps replaced by known answers."""

    def run_nominal(self, trips, decisions,
                    netlist_text="Nm1 d g s s nmos_rvt l=21n nfin=2\n"):
        calls = []
        saved = (comp.nominal_trips, comp.timing, comp.seed_offsets, comp.history_shifts)

        def timing(runner, paths, vdd, fraction, trip, overdrive, name):
            calls.append((fraction, trip, overdrive))
            return decisions[fraction]

        def refused(*args):
            raise AssertionError("nominal mode ran a mismatch or history search")

        comp.nominal_trips = lambda runner, paths, vdd: list(trips)
        comp.timing = timing
        comp.seed_offsets = comp.history_shifts = refused
        try:
            with tempfile.TemporaryDirectory() as folder:
                header = Path(folder) / "header.spice"
                header.write_text(".param vdd=0.7 res_scale=1 cap_scale=1 rref_scale=1\n")
                netlist = Path(folder) / "netlist.spice"
                if netlist_text is not None:
                    netlist.write_text(netlist_text)
                result = comp.comp_params(header, netlist, Path(folder) / "run", nominal=True)
        finally:
            comp.nominal_trips, comp.timing, comp.seed_offsets, comp.history_shifts = saved
        return result, calls

    def test_known_offsets_and_slower_decision(self):
        result, calls = self.run_nominal((1.5e-3, -0.4e-3), {0.75: 30e-12, 0.5: 45e-12})
        self.assertEqual(result["seeds"], 0)
        self.assertAlmostEqual(result["offset_pu_v"], -1.5e-3)
        self.assertAlmostEqual(result["offset_pd_v"], 0.4e-3)
        self.assertAlmostEqual(result["decision_s"], 45e-12)
        self.assertEqual(calls, [(0.75, 1.5e-3, comp.OVERDRIVES[0]),
                                 (0.5, -0.4e-3, comp.OVERDRIVES[0])])

    def test_slower_decision_in_both_orders(self):
        result, _ = self.run_nominal((0.0, 0.0), {0.75: 60e-12, 0.5: 30e-12})
        self.assertAlmostEqual(result["decision_s"], 60e-12)
        self.assertAlmostEqual(result["decision_pd_s"], 30e-12)

    def test_missing_or_garbled_netlist_fails(self):
        with self.assertRaises(MeasureError):
            self.run_nominal((0.0, 0.0), {0.75: 1e-12, 0.5: 1e-12}, netlist_text=None)
        with self.assertRaises(MeasureError):
            self.run_nominal((0.0, 0.0), {0.75: 1e-12, 0.5: 1e-12},
                             netlist_text="no cells here\n")


# ---------------------------------------------------------------------------
# Transistors, short runs
# ---------------------------------------------------------------------------

class Polarity(unittest.TestCase):
    """One decision each way on sa_comp at tt, without mismatch."""

    def test_q_follows_inp(self):
        with tempfile.TemporaryDirectory() as folder:
            header, netlist = comp.prepare("tt", folder)
            paths = {"header": header.resolve(), "netlist": netlist.resolve(), "res_scale": 1.0}
            runner = measure.Runner(folder)
            for name, centre, expected in (("above", 1.5e-3, True), ("below", -1.5e-3, False)):
                text = comp.deck_search(paths, paths["netlist"], VDD, (centre, centre), 0.5e-3, 1)
                found = comp.search(runner, name, text, VDD)
                for mode in found:
                    diff, *outputs = found[mode][0]
                    self.assertAlmostEqual(diff, centre)
                    self.assertEqual(comp.reads_high(*outputs, VDD), expected)

    def test_short_read_agrees_with_the_full_run(self):
        """A read before the latch settles must fall back to the full run."""
        with tempfile.TemporaryDirectory() as folder:
            header, netlist = comp.prepare("tt", folder)
            paths = {"header": header.resolve(), "netlist": netlist.resolve(), "res_scale": 1.0}
            runner = measure.Runner(folder)
            found, logs = {}, {}
            saved = comp.SEARCH_SHORT
            for name, short in (("early", saved), ("forced", 50e-12)):
                comp.SEARCH_SHORT = short
                try:
                    text = comp.deck_search(paths, paths["netlist"], VDD, (1.5e-3, -1.5e-3),
                                            0.5e-3, 1)
                finally:
                    comp.SEARCH_SHORT = saved
                found[name] = comp.search(runner, name, text, VDD)
                logs[name] = (Path(folder) / name / f"{name}.log").read_text()
            self.assertNotIn("rerun", logs["early"])
            self.assertEqual(logs["forced"].count("\nrerun "), 2)
            for mode, expected in ((0, True), (1, False)):
                for name in found:
                    _, *outputs = found[name][mode][0]
                    self.assertEqual(comp.reads_high(*outputs, VDD), expected)


if __name__ == "__main__":
    unittest.main()
