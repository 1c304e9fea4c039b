# ---------------------------------------------------------------------------
# test_bounce.py : window, table, release, idle exit, modes and output
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import bounce  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Bench window
# ---------------------------------------------------------------------------

class Window(unittest.TestCase):

    def test_bench_window(self):
        start, stop = bounce.window()
        self.assertAlmostEqual(start - bounce.DATA_START, bounce.MUX_LATENCY + 2.4e-9)
        self.assertAlmostEqual((stop - start) / bounce.UI, 127)


# ---------------------------------------------------------------------------
# Clock and stream sources ahead of clkrx and mux41
# ---------------------------------------------------------------------------

def pulse(line):
    return [float(word) for word in line.split("PULSE(")[1].rstrip(")").split()]


def pwl_points(line):
    values = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    return values[0::2], values[1::2]


class Sources(unittest.TestCase):

    def test_phases_a_ui_apart(self):
        # 50 % rise of phase k at CLOCK_RISE + k UI, modulo the 4 GHz period
        lines = [line for line in bounce.clock_sources(0.7) if line.startswith("V")]
        self.assertEqual(len(lines), 4)
        for phase, line in enumerate(lines):
            low, high, delay, rise, fall, width, period = pulse(line)
            self.assertAlmostEqual(period, bounce.CLOCK4)
            self.assertAlmostEqual(rise, bounce.CLOCK_EDGE)
            self.assertAlmostEqual(width + rise, bounce.CLOCK4 / 2)
            first = delay + rise / 2
            if low < high:
                expected = (bounce.CLOCK_RISE + phase * bounce.UI) % bounce.CLOCK4
            else:
                expected = (bounce.CLOCK_RISE + phase * bounce.UI + bounce.CLOCK4 / 2) \
                    % bounce.CLOCK4
            self.assertAlmostEqual(first, expected, msg=line)

    def test_ph1_and_ph2_start_high(self):
        # window 2 (ph2 high, ph3 low) is on at the operating point
        starts = [pulse(line)[0] for line in bounce.clock_sources(0.7) if line.startswith("V")]
        self.assertEqual(starts, [0, 0.7, 0.7, 0])

    def test_clocks_through_source_resistance(self):
        lines = [line for line in bounce.clock_sources(0.7) if line.startswith("R")]
        self.assertEqual(lines[2], f"Rck2 ckraw2 ckin2 {bounce.CLOCK_SOURCE:g}")

    def test_stream_order(self):
        # bit n in stream n mod 4 of word n div 4, edges DATA_LAG after ckin0's rise
        bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 1]
        lines = [line for line in bounce.stream_sources(bits, 0.7) if line.startswith("V")]
        self.assertEqual(len(lines), 4)
        for stream, line in enumerate(lines):
            times, levels = pwl_points(line)
            expected = bits[stream::4]
            self.assertEqual(levels[0], expected[0] * 0.7)
            # the level after each word's edge, and the last level, follow the stream
            self.assertEqual(levels[-1], expected[-1] * 0.7)
            for at, level in zip(times[2::2], levels[2::2]):
                word = round((at - bounce.DATA_EDGE - bounce.CLOCK_RISE - bounce.DATA_LAG)
                             / bounce.CLOCK4)
                self.assertEqual(level, expected[word] * 0.7, msg=line)
                self.assertAlmostEqual(at - bounce.DATA_EDGE,
                                       bounce.CLOCK_RISE + word * bounce.CLOCK4
                                       + bounce.DATA_LAG)
        held = pwl_points(lines[2])
        self.assertEqual(held, ([0.0], [0.7]))

    def test_first_edge_at_data_start(self):
        lines = [line for line in bounce.stream_sources([1, 0, 0, 0, 0, 0, 0, 0], 0.7)
                 if line.startswith("V")]
        self.assertAlmostEqual(pwl_points(lines[0])[0][1], bounce.DATA_START)

    def test_bad_bits_fail(self):
        for bits in ([1, 0, 1], [1, 0, 2, 1], [[1, 0], [0, 1]]):
            with self.assertRaises(MeasureError):
                bounce.stream_sources(bits, 0.7)


class FlopStates(unittest.TestCase):

    def test_master_follows_stream_slave_complement(self):
        lines = bounce.flop_states([1, 0, 1, 0], 0.7)
        self.assertEqual(len(lines), 7)
        self.assertIn(".ic v(xmux41.xs0.m)=0.7 v(xmux41.xs0.s)=0", lines)
        self.assertIn(".ic v(xmux41.xr1.m)=0 v(xmux41.xr1.s)=0.7", lines)
        self.assertIn(".ic v(xmux41.xs3.m)=0 v(xmux41.xs3.s)=0.7", lines)
        self.assertIn(".ic v(xmux41.xr2.m)=0.7 v(xmux41.xr2.s)=0", lines)

    def test_other_word_swaps_levels(self):
        lines = bounce.flop_states([0, 1, 0, 1], 0.7)
        self.assertIn(".ic v(xmux41.xs0.m)=0 v(xmux41.xs0.s)=0.7", lines)
        self.assertIn(".ic v(xmux41.xr1.m)=0.7 v(xmux41.xr1.s)=0", lines)

    def test_flop_without_stream_or_count_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as handle:
            handle.write("Xrx d1 ph3 r1 vdd vss dff_ret\n")
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(MeasureError):
            bounce.flop_states([1, 0, 1, 0], 0.7, handle.name)
        with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as handle:
            handle.write("Xr1 d1 ph3 r1 vdd vss dff_ret\n")
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(MeasureError):
            bounce.flop_states([1, 0, 1, 0], 0.7, handle.name)


# ---------------------------------------------------------------------------
# Pad edge
# ---------------------------------------------------------------------------

def square(rise, fall, low=-0.2, high=0.2, steady=None):
    """Trapezoids a nanosecond apart, edges `rise` and `fall` long. With
    steady, each level relaxes to that share of itself after 100 ps."""
    time = np.linspace(0, 10e-9, 200001)
    wave = np.full_like(time, low)
    for k in range(10):
        up, down = k * 1e-9 + 0.2e-9, k * 1e-9 + 0.7e-9
        ramp = (time >= up) & (time < up + rise)
        wave[ramp] = low + (high - low) * (time[ramp] - up) / rise
        wave[(time >= up + rise) & (time < down)] = high
        ramp = (time >= down) & (time < down + fall)
        wave[ramp] = high - (high - low) * (time[ramp] - down) / fall
        wave[(time >= down + fall) & (time < up + 1e-9)] = low
    if steady is not None:
        settled = ((time - 0.2e-9) % 0.5e-9) > 0.1e-9
        wave[settled] *= steady
    return time, wave


class PadEdge(unittest.TestCase):

    def test_known_edges(self):
        # 0.4 V in 20 ps, thresholds at +-0.06 V, so 6 ps; the fall twice as long
        time, wave = square(20e-12, 40e-12)
        rise, fall = bounce.pad_edge(time, wave, 1e-9, 9e-9)
        self.assertAlmostEqual(rise * 1e12, 6.0, places=2)
        self.assertAlmostEqual(fall * 1e12, 12.0, places=2)

    def test_swapped_edges_swap(self):
        time, wave = square(40e-12, 20e-12)
        rise, fall = bounce.pad_edge(time, wave, 1e-9, 9e-9)
        self.assertAlmostEqual(rise * 1e12, 12.0, places=2)
        self.assertAlmostEqual(fall * 1e12, 6.0, places=2)

    def test_deemphasised_levels(self):
        # levels fall to half between edges; thresholds stay at 30 % of the largest
        time, wave = square(20e-12, 20e-12, steady=0.5)
        rise, fall = bounce.pad_edge(time, wave, 1e-9, 9e-9)
        self.assertAlmostEqual(rise * 1e12, 6.0, places=2)
        self.assertAlmostEqual(fall * 1e12, 6.0, places=2)

    def test_flat_or_garbled_fails(self):
        time, wave = square(20e-12, 20e-12)
        broken = wave.copy()
        broken[1000] = np.nan
        for values, start, stop in ((0 * wave, 1e-9, 9e-9), (broken, 0, 9e-9),
                                    (wave, 5e-9, 12e-9), (wave, 1.25e-9, 1.6e-9)):
            with self.assertRaises(MeasureError):
                bounce.pad_edge(time, values, start, stop)


# ---------------------------------------------------------------------------
# ibal table
# ---------------------------------------------------------------------------

GOOD_TABLE = """# FFE code, then ibal codes of patterns 00, 01, 10, 11
0 0 0 0 0
1 0 1 0 0
2 1 0 2 0
3 1 0 2 1
4 2 0 3 1
5 2 1 3 1
6 3 0 4 1
7 3 1 4 2
8 5 0 6 2
"""


def write_case(test, text, suffix):
    """A temporary file holding text, removed after the test."""
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    test.addCleanup(os.unlink, handle.name)
    return handle.name


class IbalTable(unittest.TestCase):

    def write(self, text):
        return write_case(self, text, ".txt")

    def test_good_table(self):
        table = bounce.read_ibal_table(self.write(GOOD_TABLE))
        self.assertEqual(table[8], (5, 0, 6, 2))
        self.assertEqual(table[0], (0, 0, 0, 0))
        self.assertEqual(len(table), 9)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            bounce.read_ibal_table(CASES / "no_such_table.txt")

    def test_short_line_fails(self):
        with self.assertRaises(MeasureError):
            bounce.read_ibal_table(self.write(GOOD_TABLE.replace("8 5 0 6 2", "8 5 0 6")))

    def test_code_above_seven_fails(self):
        with self.assertRaises(MeasureError):
            bounce.read_ibal_table(self.write(GOOD_TABLE.replace("8 5 0 6 2", "8 5 0 8 2")))

    def test_missing_ffe_code_fails(self):
        with self.assertRaises(MeasureError):
            bounce.read_ibal_table(self.write(GOOD_TABLE.replace("8 5 0 6 2\n", "")))

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            bounce.read_ibal_table(self.write(GOOD_TABLE.replace("8 5 0 6 2", "8 5 x 6 2")))


# ---------------------------------------------------------------------------
# Release codes and the balancer lines
# ---------------------------------------------------------------------------

class Release(unittest.TestCase):

    def test_first_cut_order(self):
        with tempfile.NamedTemporaryFile("w", suffix=".sv", delete=False) as handle:
            handle.write("localparam logic [7:0] RELEASE_RESET = 8'hE4;  // groups 0 to 3\n")
        self.addCleanup(os.unlink, handle.name)
        self.assertEqual(bounce.read_release(handle.name), (0, 1, 2, 3))

    def test_binary_reversed(self):
        with tempfile.NamedTemporaryFile("w", suffix=".sv", delete=False) as handle:
            handle.write("localparam logic [7:0] RELEASE_RESET = 8'b00_01_10_11;\n")
        self.addCleanup(os.unlink, handle.name)
        self.assertEqual(bounce.read_release(handle.name), (3, 2, 1, 0))

    def test_missing_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".sv", delete=False) as handle:
            handle.write("localparam int GROUP_GAP_CYCLES = 4;\n")
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(MeasureError):
            bounce.read_release(handle.name)

    def test_balancer_from_top(self):
        lines = bounce.balancer_lines()
        self.assertTrue(any(line.lower().startswith("xibal") for line in lines))
        self.assertFalse(any(" vss " in f" {line} " for line in lines))


# ---------------------------------------------------------------------------
# Idle exit
# ---------------------------------------------------------------------------

class IdleExit(unittest.TestCase):

    def package(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".sv", delete=False) as handle:
            handle.write(text)
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def codes(self):
        return {"pcode": 34, "ncode": 39, "ibal": (3, 0, 4, 1), "release": (0, 1, 2, 3)}

    def test_gap_from_package(self):
        self.assertEqual(bounce.read_group_gap(self.package(
            "  localparam int GROUP_GAP_CYCLES        = 4;\n")), 4)
        self.assertEqual(bounce.read_group_gap(self.package(
            "localparam int GROUP_GAP_CYCLES = 8;\n")), 8)
        self.assertGreaterEqual(bounce.read_group_gap(), 1)

    def test_gap_missing_or_zero_fails(self):
        for text in ("localparam int GROUP_GAP = 4;\n", "localparam int GROUP_GAP_CYCLES = x;\n",
                     "localparam int GROUP_GAP_CYCLES = 0;\n"):
            with self.assertRaises(MeasureError):
                bounce.read_group_gap(self.package(text))

    def test_groups_leave_in_order_one_gap_apart(self):
        times = bounce.exit_times(4)
        self.assertAlmostEqual(times[0], bounce.EXIT_START)
        self.assertEqual(len(times), 4)
        for earlier, later in zip(times, times[1:]):
            self.assertAlmostEqual(later - earlier, 4e-9)

    def test_gap_doubled_doubles_spacing(self):
        short, long = bounce.exit_times(4), bounce.exit_times(8)
        self.assertAlmostEqual((long[3] - long[0]) / (short[3] - short[0]), 2.0)

    def test_at_once(self):
        self.assertEqual(len(set(bounce.exit_times(4, at_once=True))), 1)

    def test_zero_gap_fails(self):
        with self.assertRaises(MeasureError):
            bounce.exit_times(0)

    def test_window_covers_last_exit_and_settling(self):
        start, stop = bounce.exit_window(bounce.exit_times(4))
        self.assertAlmostEqual(start, bounce.EXIT_START)
        self.assertAlmostEqual(stop - start, 12e-9 + bounce.SETTLE)
        start, stop = bounce.exit_window(bounce.exit_times(4, at_once=True))
        self.assertAlmostEqual(stop - start, bounce.SETTLE)

    def test_window_out_of_order_or_empty_fails(self):
        with self.assertRaises(MeasureError):
            bounce.exit_window((1e-9, 0.5e-9, 2e-9, 3e-9))
        with self.assertRaises(MeasureError):
            bounce.exit_window(())

    def test_active_lines_low_until_exit(self):
        lines = bounce.active_sources((1e-9, 5e-9, 9e-9, 13e-9), 0.7, edge=10e-12)
        self.assertEqual(len(lines), 4)
        for group, line in enumerate(lines):
            words = line.split()
            self.assertEqual(words[1], f"active{group}")
            values = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()]
            times, levels = values[0::2], values[1::2]
            self.assertEqual(levels, [0, 0, 0.7])
            self.assertAlmostEqual(times[1], 1e-9 + 4e-9 * group)
            self.assertAlmostEqual(times[2] - times[1], 10e-12)

    def test_parked_nodesets(self):
        lines = bounce.exit_nodesets()
        self.assertEqual(len(lines), 24)
        for line in lines:
            group = int(line.split("xside")[1].split(".g")[1][0])
            gate = line.split()[-1]
            self.assertTrue(gate.endswith("=0") if group % 2 == 0 else gate.endswith("={vdd}"),
                            line)

    def test_mission_deck_ties_active_high(self):
        paths = {"header": "h.spice", "netlist": "n.spice"}
        text = bounce.deck(paths, 0.7, self.codes(), "row", 1e-9)
        self.assertIn("vddd vddd vddd vddd padp padn vddd 0 driver", text)
        self.assertNotIn("Vactive", text)

    def test_deck_wires_mux41_channel_and_far_end_as_the_lane(self):
        paths = {"header": "h.spice", "netlist": "n.spice"}
        lines = bounce.deck(paths, 0.7, self.codes(), "row", 1e-9).splitlines()
        for line in ("Xmux41 d0 d1 d2 d3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 dm dmb dp dpb dn2 "
                     "dn2b vdd 0 mux41",
                     "Xchp padp farp channel", "Xchn padn farn channel",
                     "Xfar farp farn farend", "Lpkg vsup vpkg 3e-10", "Rpkg vpkg vddd 0.5",
                     "Xdecap vddd 0 decap"):
            self.assertIn(line, lines)
        self.assertFalse(any(line.startswith("Rload") for line in lines))
        # word 0 all ones, held through the operating point with dm high
        streams = [line for line in lines if line.startswith("Vd")]
        self.assertEqual(len(streams), 4)
        self.assertTrue(all(pwl_points(line)[1][0] == 0.7 for line in streams))
        self.assertIn(".ic v(dm)={vdd} v(dp)={vdd} v(dn2)={vdd} v(dmb)=0 v(dpb)=0 v(dn2b)=0",
                      lines)
        self.assertFalse(any("muxbuf" in line for line in lines))

    def test_exit_deck_drives_active_and_holds_data(self):
        paths = {"header": "h.spice", "netlist": "n.spice"}
        text = bounce.deck(paths, 0.7, self.codes(), "exit", 2e-9, bounce.exit_times(4))
        self.assertIn("active0 active1 active2 active3 padp padn vddd 0 driver", text)
        self.assertEqual(text.count("Vactive"), 4)
        data = [line for line in text.splitlines() if line.startswith("Vd")]
        self.assertEqual(len(data), 4)
        self.assertTrue(all(line.count("PWL(") == 1 and len(line.split("PWL(")[1].split()) == 2
                            for line in data))


# ---------------------------------------------------------------------------
# Bench and variants modes
# ---------------------------------------------------------------------------

ROW = {"pcode": 34, "ncode": 39, "ibal": (5, 0, 6, 2), "release": (0, 1, 2, 3)}


class Plan(unittest.TestCase):

    def test_bench_runs_row_alone(self):
        runs = bounce.plan(ROW)
        self.assertEqual(list(runs), ["row"])
        self.assertEqual(runs["row"], (ROW, None))

    def test_variants_run_all_five(self):
        runs = bounce.plan(ROW, 4)
        self.assertEqual(sorted(runs), ["exit", "exit_at_once", "off", "release0", "row"])
        self.assertEqual(runs["row"], (ROW, None))

    def test_longest_run_first(self):
        runs = bounce.plan(ROW, 4)
        self.assertEqual(list(runs)[:2], ["exit", "row"])
        self.assertEqual(list(runs)[-1], "exit_at_once")

    def test_off_zeroes_ibal_only(self):
        codes, exits = bounce.plan(ROW, 4)["off"]
        self.assertIsNone(exits)
        self.assertEqual(codes["ibal"], (0, 0, 0, 0))
        self.assertEqual(codes["release"], ROW["release"])
        self.assertEqual((codes["pcode"], codes["ncode"]), (34, 39))

    def test_release0_zeroes_release_only(self):
        codes, exits = bounce.plan(ROW, 4)["release0"]
        self.assertIsNone(exits)
        self.assertEqual(codes["release"], (0, 0, 0, 0))
        self.assertEqual(codes["ibal"], ROW["ibal"])

    def test_row_codes_untouched(self):
        bounce.plan(ROW, 4)
        self.assertEqual(ROW["ibal"], (5, 0, 6, 2))
        self.assertEqual(ROW["release"], (0, 1, 2, 3))

    def test_exit_runs_take_the_gap(self):
        runs = bounce.plan(ROW, 8)
        self.assertEqual(runs["exit"][1], bounce.exit_times(8))
        self.assertEqual(runs["exit_at_once"][1], bounce.exit_times(8, at_once=True))
        self.assertNotEqual(runs["exit"][1], runs["exit_at_once"][1])

    def test_zero_gap_fails(self):
        with self.assertRaises(MeasureError):
            bounce.plan(ROW, 0)


class Options(unittest.TestCase):

    def test_signoff_form(self):
        self.assertEqual(bounce.options([]), (None, None, bounce.TABLE, False, None))

    def test_bench_form(self):
        self.assertEqual(bounce.options(["--corner", "ff_hot", "run"]),
                         ("ff_hot", "run", bounce.TABLE, False, None))

    def test_variants_either_place(self):
        for argv in (["--variants", "--corner", "tt", "run"],
                     ["--corner", "tt", "run", "--variants"]):
            self.assertEqual(bounce.options(argv), ("tt", "run", bounce.TABLE, True, None))

    def test_table_path(self):
        self.assertEqual(bounce.options(["--corner", "ss_cold", "run", "--table", "other.txt",
                                         "--variants"]),
                         ("ss_cold", "run", Path("other.txt"), True, None))

    def test_lane_path(self):
        self.assertEqual(bounce.options(["--lane", "x/lane.json", "--corner", "tt", "run"]),
                         ("tt", "run", bounce.TABLE, False, Path("x/lane.json")))

    def test_garbled_fails(self):
        for argv in (["--table"], ["--corner", "tt", "run", "--table"],
                     ["--corner", "tt", "run", "--table", "--variants"],
                     ["--corner", "tt"], ["--corner", "--variants", "run"],
                     ["--variants"], ["--table", "t.txt"], ["--all", "--corner", "tt", "run"],
                     ["--corner", "tt", "run", "extra"], ["tt", "run"],
                     ["--corner", "tt", "run", "--lane"],
                     ["--corner", "tt", "run", "--lane", "--variants"]):
            with self.assertRaises(SystemExit, msg=argv):
                bounce.options(argv)


class LaneCodes(unittest.TestCase):

    def write(self, text):
        return write_case(self, text, ".json")

    GOOD = ('{"corner": "ff_hot", "codes": {"ffe_code": 7, "pcode": 21, "ncode": 23, '
            '"release_code": [0, 1, 2, 3], "ibal_code": [0, 0, 1, 2]}}')

    def test_codes_read(self):
        self.assertEqual(bounce.read_lane_codes(self.write(self.GOOD)),
                         {"ffe": 7, "pcode": 21, "ncode": 23, "ibal": (0, 0, 1, 2),
                          "release": (0, 1, 2, 3)})

    def test_deck_takes_the_lane_ffe_code(self):
        codes = bounce.read_lane_codes(self.write(self.GOOD))
        text = bounce.deck({"header": "h", "netlist": "n"}, 0.7, codes, "row", 1e-9)
        self.assertIn("Xdrv dm dmb dp dpb " + bounce.measure.ffe_nets(7), text)

    def test_missing_garbled_or_out_of_range_fails(self):
        for text in ("", "{}", self.GOOD.replace('"pcode": 21', '"pcode": "x"'),
                     self.GOOD.replace('"ffe_code": 7', '"ffe_code": 9'),
                     self.GOOD.replace("[0, 0, 1, 2]", "[0, 0, 1]"),
                     self.GOOD.replace("[0, 1, 2, 3]", "[0, 1, 2, 4]")):
            with self.assertRaises(MeasureError, msg=text):
                bounce.read_lane_codes(self.write(text))
        with self.assertRaises(MeasureError):
            bounce.read_lane_codes(CASES / "no_such_lane.json")


class Inputs(unittest.TestCase):
    """A bad input stops the bench before its first ngspice run."""

    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)
        self.header = self.folder / "header.spice"
        self.header.write_text(".param vdd=0.7 res_scale=1 cap_scale=1 rref_scale=1\n.temp 27\n")
        self.netlist = self.folder / "netlist.spice"
        self.netlist.write_text("* leaves\n")
        runner = mock.patch.object(bounce.measure, "Runner", side_effect=AssertionError("ran"))
        self.runner = runner.start()
        self.addCleanup(runner.stop)

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            bounce.bounce(self.header, self.netlist, self.folder / "run",
                          CASES / "no_such_table.txt")
        self.runner.assert_not_called()

    def test_garbled_table_fails(self):
        for variants in (False, True):
            with self.assertRaises(MeasureError):
                bounce.bounce(self.header, self.netlist, self.folder / "run",
                              CASES / "bounce_table_garbled.txt", variants)
        self.runner.assert_not_called()

    def test_missing_netlist_fails(self):
        with self.assertRaises(MeasureError):
            bounce.bounce(self.header, self.folder / "none.spice", self.folder / "run")
        self.runner.assert_not_called()

    def test_missing_header_fails(self):
        with self.assertRaises(MeasureError):
            bounce.bounce(self.folder / "none.spice", self.netlist, self.folder / "run")
        self.runner.assert_not_called()

    def test_variants_without_gap_fail(self):
        with mock.patch.object(bounce, "read_group_gap",
                               side_effect=MeasureError("no GROUP_GAP_CYCLES")):
            with self.assertRaises(MeasureError):
                bounce.bounce(self.header, self.netlist, self.folder / "run", variants=True)
        self.runner.assert_not_called()

    def test_main_reports_bad_table(self):
        with mock.patch.object(bounce, "prepare", return_value=(self.header, self.netlist)):
            with self.assertRaises(SystemExit) as caught:
                bounce.main(["--corner", "tt", str(self.folder / "run"),
                             "--table", str(CASES / "bounce_table_garbled.txt")])
        self.assertIn("not whole numbers", str(caught.exception))
        self.runner.assert_not_called()

    def test_main_outside_signoff_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": ""}):
            with self.assertRaises(SystemExit) as caught:
                bounce.main([])
        self.assertIn("not run by signoff", str(caught.exception))


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

class Output(unittest.TestCase):

    def test_garbled_output_fails(self):
        with self.assertRaises(MeasureError):
            bounce.measure.read_table(CASES / "bounce_garbled.txt", 2)

    def test_missing_output_fails(self):
        with self.assertRaises(MeasureError):
            bounce.measure.read_table(CASES / "bounce_missing.txt", 2)

    def test_good_output_reads(self):
        table = bounce.measure.read_table(CASES / "bounce_good.txt", 2)
        self.assertAlmostEqual(bounce.peak_to_peak(table[:, 0], table[:, 1], 0, 3e-12) * 1e3,
                               30.0, places=6)


if __name__ == "__main__":
    unittest.main()
