# ---------------------------------------------------------------------------
# test_measure.py : parsers, picks and edges of measure.py and supply.py
# ---------------------------------------------------------------------------
import os
import stat
import subprocess
import sys
import tempfile
import threading
import unittest
from pathlib import Path

import numpy as np

BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")
CASES = Path(BENCH).parent / "tests" / "cases"
sys.path.insert(0, BENCH)
import measure  # noqa: E402
import supply   # noqa: E402
from measure import MeasureError  # noqa: E402

# ---------------------------------------------------------------------------
# Known inputs
# ---------------------------------------------------------------------------

SIGNOFF_HEADER = """.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 reltol=1e-3
.temp 105
.param vdd=0.665
.param res_scale=1.2
.param cap_scale=1.2
.param wire_scale=1.0
.param rref_scale=1.01
"""

PACKED_HEADER = """* packed
.PARAM vdd = 0.735 res_scale=0.8 rref_scale = {0.99} cap_scale=0.8
.temp 0
"""

WRDATA = """ 0.000000000e+00  4.500000000e-01  5.250000000e-01
 1.000000000e+00  4.600000000e-01  5.250000000e-01
 2.000000000e+00  4.700000000e-01  5.250000000e-01
"""

RISE_TIME = 10e-12          # linear, 0 to 100 %
FALL_TIME = 20e-12


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def trapezoid(rise_start, fall_start, low=0.1, high=0.6, step=0.25e-12, stop=400e-12):
    time = np.arange(0.0, stop, step)
    rising = np.clip((time - rise_start) / RISE_TIME, 0.0, 1.0)
    falling = np.clip((time - fall_start) / FALL_TIME, 0.0, 1.0)
    return time, low + (high - low) * (rising - falling)


# ---------------------------------------------------------------------------
# Header and table parsers
# ---------------------------------------------------------------------------

class PeakToPeakTest(unittest.TestCase):

    def setUp(self):
        self.time = np.linspace(0, 20e-9, 20001)

    def test_sine_amplitude(self):
        wave = 0.69 + 0.010 * np.sin(2 * np.pi * 1.3e9 * self.time)
        self.assertAlmostEqual(measure.peak_to_peak(self.time, wave, 3e-9, 18e-9), 0.020,
                               places=5)

    def test_factor_two_caught(self):
        small = 0.69 + 0.005 * np.sin(2 * np.pi * 1.3e9 * self.time)
        large = 0.69 + 0.010 * np.sin(2 * np.pi * 1.3e9 * self.time)
        ratio = (measure.peak_to_peak(self.time, large, 3e-9, 18e-9)
                 / measure.peak_to_peak(self.time, small, 3e-9, 18e-9))
        self.assertAlmostEqual(ratio, 2.0, places=3)

    def test_only_the_window_counts(self):
        # a 30 mV dip before the window and after it, 4 mVpp inside
        wave = 0.69 + 0.002 * np.sin(2 * np.pi * 1.3e9 * self.time)
        wave[self.time < 3e-9] -= 0.030
        wave[self.time > 18e-9] -= 0.030
        self.assertAlmostEqual(measure.peak_to_peak(self.time, wave, 3e-9, 18e-9), 0.004,
                               places=5)
        self.assertGreater(measure.peak_to_peak(self.time, wave, 2e-9, 18e-9), 0.030)

    def test_ends_interpolated(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        self.assertAlmostEqual(measure.peak_to_peak(time, np.array([0.0, 1.0, 0.0, 1.0]),
                                                    1.25, 1.75), 0.5)

    def test_missing_or_garbled_fails(self):
        wave = 0.69 + 0 * self.time
        broken = wave.copy()
        broken[100] = np.nan
        for time, values, start, stop in ((self.time, wave, 10e-9, 25e-9),
                                          (self.time, wave, 5e-9, 5e-9),
                                          (self.time, broken, 0, 5e-9),
                                          (self.time[::-1], wave, 0, 5e-9),
                                          (self.time, wave[:-1], 0, 5e-9),
                                          (self.time[:1], wave[:1], 0, 5e-9)):
            with self.subTest(start=start, stop=stop):
                with self.assertRaises(MeasureError):
                    measure.peak_to_peak(time, values, start, stop)


class HeaderTest(unittest.TestCase):

    def test_signoff_header(self):
        with tempfile.TemporaryDirectory() as folder:
            values = measure.read_header(write(folder, "h.spice", SIGNOFF_HEADER))
        self.assertEqual(values["vdd"], 0.665)
        self.assertEqual(values["res_scale"], 1.2)
        self.assertEqual(values["rref_scale"], 1.01)
        self.assertEqual(values["temp"], 105.0)

    def test_packed_params_with_spaces_and_braces(self):
        with tempfile.TemporaryDirectory() as folder:
            values = measure.read_header(write(folder, "h.spice", PACKED_HEADER))
        self.assertEqual(values["vdd"], 0.735)
        self.assertEqual(values["res_scale"], 0.8)
        self.assertEqual(values["rref_scale"], 0.99)

    def test_corner_header(self):
        with tempfile.TemporaryDirectory() as folder:
            values = measure.read_header(write(folder, "h.spice", measure.corner.header("ss_hot")))
        self.assertEqual(values["vdd"], 0.665)
        self.assertEqual(values["rref_scale"], 1.01)

    def test_missing_parameter_fails(self):
        for name in measure.REQUIRED:
            text = "\n".join(line for line in SIGNOFF_HEADER.splitlines()
                             if not line.startswith(f".param {name}="))
            with tempfile.TemporaryDirectory() as folder, self.subTest(name=name):
                with self.assertRaisesRegex(MeasureError, name):
                    measure.read_header(write(folder, "h.spice", text))

    def test_non_numeric_parameter_fails(self):
        text = SIGNOFF_HEADER.replace("vdd=0.665", "vdd=supply")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "vdd"):
                measure.read_header(write(folder, "h.spice", text))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_header("/nonexistent/header.spice")


class TableTest(unittest.TestCase):

    def test_known_table(self):
        with tempfile.TemporaryDirectory() as folder:
            table = measure.read_table(write(folder, "t.txt", WRDATA), 3, 3)
        np.testing.assert_array_equal(table[:, 1], [0.45, 0.46, 0.47])
        np.testing.assert_array_equal(table[:, 2], [0.525] * 3)

    def test_bad_tables_fail(self):
        cases = {
            "empty": "",
            "text": WRDATA + "Error: vector v(cmp_in) not found\n",
            "columns": WRDATA + " 3.0 0.48\n",
            "nan": WRDATA.replace("4.700000000e-01", "nan"),
        }
        for name, text in cases.items():
            with tempfile.TemporaryDirectory() as folder, self.subTest(case=name):
                with self.assertRaises(MeasureError):
                    measure.read_table(write(folder, "t.txt", text), 3)

    def test_row_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "rows"):
                measure.read_table(write(folder, "t.txt", WRDATA), 3, 128)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "no output"):
                measure.read_table(Path(folder) / "absent.txt", 3)

    def test_log_faults(self):
        measure.check_log("Note: Starting dynamic gmin stepping\n"
                          "Warning: Dynamic gmin stepping failed\n"
                          "Note: Source stepping completed\n", "run")
        for line in ("Error: no such vector v(padq)", "doAnalyses: TRAN:  Timestep too small",
                     "Error: The operating point could not be simulated successfully.",
                     "tran simulation(s) aborted",
                     " Reference value :  5.50000e+00Error: no such vector v(vddd)"):
            with self.subTest(line=line), self.assertRaises(MeasureError):
                measure.check_log("Note: ok\n" + line + "\n", "run")

    def test_rails(self):
        measure.check_rails(np.array([0.0, 0.35, 0.7]), 0.0, 0.7, "run")
        with self.assertRaisesRegex(MeasureError, "outside"):
            measure.check_rails(np.array([0.35, -91.45]), 0.0, 0.7, "run")


# ---------------------------------------------------------------------------
# Picks, impedance and replica balance
# ---------------------------------------------------------------------------

class PickTest(unittest.TestCase):

    def test_nearest_both_orders(self):
        self.assertEqual(measure.nearest([60.0, 52.0, 49.0, 45.0], 50.0), 2)
        self.assertEqual(measure.nearest([45.0, 49.0, 52.0, 60.0], 50.0), 1)
        self.assertEqual(measure.nearest([51.5, 48.0], 50.0), 0)
        self.assertEqual(measure.nearest([48.0, 51.5], 50.0), 1)

    def test_nearest_rejects_nan(self):
        with self.assertRaises(MeasureError):
            measure.nearest([50.0, float("nan")], 50.0)

    def test_impedances(self):
        # 3 mA into 100 ohm: 0.25 V across the PU, 0.15 V across the PD
        z_pu, z_pd = measure.impedances(np.array([0.7]), np.array([0.45]), np.array([0.15]))
        self.assertAlmostEqual(z_pu[0], 250.0 / 3, places=9)
        self.assertAlmostEqual(z_pd[0], 50.0, places=9)

    def test_swapped_pads_fail(self):
        with self.assertRaises(MeasureError):
            measure.impedances(np.array([0.7]), np.array([0.15]), np.array([0.45]))

    def test_pu_balance_is_last_code_below(self):
        node = np.array([0.50, 0.51, 0.52, 0.53, 0.54])
        self.assertEqual(measure.pu_balance(node, np.full(5, 0.525)), 2)
        self.assertEqual(measure.pu_balance(node, np.full(5, 0.52)), 2)
        with self.assertRaises(MeasureError):
            measure.pu_balance(node, np.full(5, 0.49))
        with self.assertRaises(MeasureError):
            measure.pu_balance(node, np.full(5, 0.55))

    def test_pd_balance_is_first_code_below(self):
        node = np.array([0.38, 0.36, 0.34, 0.32, 0.30])
        self.assertEqual(measure.pd_balance(node, np.full(5, 0.35)), 2)
        self.assertEqual(measure.pd_balance(node, np.full(5, 0.34)), 2)
        with self.assertRaises(MeasureError):
            measure.pd_balance(node, np.full(5, 0.29))
        with self.assertRaises(MeasureError):
            measure.pd_balance(node, np.full(5, 0.39))


# ---------------------------------------------------------------------------
# Edges and the sample grid
# ---------------------------------------------------------------------------

class EdgeTest(unittest.TestCase):

    def test_crossing(self):
        time, wave = trapezoid(100e-12, 300e-12)
        self.assertAlmostEqual(measure.crossing(time, wave, 0.35, True, 50e-12), 105e-12,
                               delta=1e-15)
        self.assertAlmostEqual(measure.crossing(time, wave, 0.35, False, 200e-12), 310e-12,
                               delta=1e-15)
        with self.assertRaises(MeasureError):
            measure.crossing(time, wave, 0.35, True, 200e-12)

    def test_edge_2080_separates_rise_and_fall(self):
        time, wave = trapezoid(100e-12, 300e-12)
        mean, rise, fall = measure.edge_2080(time, wave, 100e-12, 300e-12)
        self.assertAlmostEqual(rise, 0.6 * RISE_TIME, delta=1e-15)
        self.assertAlmostEqual(fall, 0.6 * FALL_TIME, delta=1e-15)
        self.assertAlmostEqual(mean, 0.3 * (RISE_TIME + FALL_TIME), delta=1e-15)

    def test_inverted_wave_fails(self):
        time, wave = trapezoid(100e-12, 300e-12)
        with self.assertRaises(MeasureError):
            measure.edge_2080(time, -wave, 100e-12, 300e-12)

    def test_grid_on_uneven_steps(self):
        time = np.array([0.0, 0.3e-12, 1.0e-12, 2.5e-12, 6.0e-12, 10.0e-12])
        wave = -0.2 + 4e10 * time
        samples = measure.on_grid(time, wave, 0.5e-12, 1.953125e-12, 5)
        grid = 0.5e-12 + 1.953125e-12 * np.arange(5)
        np.testing.assert_allclose(samples, -0.2 + 4e10 * grid, rtol=0, atol=1e-12)
        self.assertLess(samples[0], 0.0)
        self.assertAlmostEqual(samples[4] - samples[0], 4e10 * 4 * 1.953125e-12, places=12)

    def test_grid_outside_run_fails(self):
        time = np.linspace(0.0, 1e-9, 101)
        with self.assertRaises(MeasureError):
            measure.on_grid(time, time, 0.5e-12, measure.STEP_DT, measure.STEP_SAMPLES)

    def test_grid_needs_increasing_time(self):
        with self.assertRaises(MeasureError):
            measure.on_grid(np.array([0.0, 2e-12, 1e-12]), np.zeros(3), 0.0, 1e-12, 2)


# ---------------------------------------------------------------------------
# Leg nodes
# ---------------------------------------------------------------------------

LEG = "Xg0main_leg g0main_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3".split()


def levels_of(line):
    words = line.split()
    if words[0] != ".nodeset":
        raise AssertionError(line)
    return {word.split("=")[0][2:-1]: float(word.split("=")[1]) for word in words[1:]}


class LegNodeTest(unittest.TestCase):

    def test_pull_up_on(self):
        # pcode 0x50 enables bits 6 and 4, ncode 0x20 bit 5
        levels = levels_of(measure.leg_nodesets("xsidep.xleg", LEG, 1, 0.5, 0x50, 0x20, 0.7))
        self.assertEqual(levels["xsidep.xleg.leg"], 0.5)
        self.assertEqual(levels["xsidep.xleg.slot3"], 0.5)
        self.assertEqual([levels[f"xsidep.xleg.ps{slot}"] for slot in range(4)], [0.7] * 4)
        self.assertEqual([levels[f"xsidep.xleg.ns{slot}"] for slot in range(4)],
                         [0.0, 0.5, 0.0, 0.0])

    def test_pull_down_on(self):
        levels = levels_of(measure.leg_nodesets("xleg", LEG, 0, 0.2, 0x50, 0x20, 0.7))
        self.assertEqual([levels[f"xleg.ps{slot}"] for slot in range(4)], [0.2, 0.7, 0.2, 0.7])
        self.assertEqual([levels[f"xleg.ns{slot}"] for slot in range(4)], [0.0] * 4)

    def test_shunts_to_each_side_rail(self):
        rails = {}
        for line in measure.slot_shunts():
            words = line.split()
            rails[words[1].split(".")[-1]] = words[2]
        self.assertEqual({rails[f"ps{slot}"] for slot in range(4)}, {"vddd"})
        self.assertEqual({rails[f"ns{slot}"] for slot in range(4)}, {"0"})


# ---------------------------------------------------------------------------
# Supply current of each bit pattern
# ---------------------------------------------------------------------------

def ramp(start, stop, time, bit_start):
    """start at the bit's start, rising linearly to stop at its end."""
    return start + (stop - start) * (time - bit_start) / measure.UI


def parts(start, stop):
    """Means of that ramp over SHAPE equal parts of the bit."""
    return start + (stop - start) * (np.arange(supply.SHAPE) + 0.5) / supply.SHAPE


def history_current(bits, measured, levels, step=0.125e-12):
    """A current that ramps from levels[h][0] to levels[h][1] over every
    measured bit of history h; every other bit holds 1 mA. Windows start at 0."""
    time = np.arange(0.0, (len(bits) + 1) * measure.UI, step)
    current = np.full_like(time, 1e-3)
    for _, n in measured:
        start = n * measure.UI
        inside = (time >= start) & (time < start + measure.UI)
        history = supply.history_of(supply.padded(bits), n + 3)
        current[inside] = ramp(*levels[history], time[inside], start)
    return time, current


def unit_current(bits, own, following, step=0.125e-12):
    """2 mA everywhere, plus the ramp own[p] over every bit of pattern p and
    the ramp following[p] over the bit after it, in the segments that hold
    pattern p as supply_segments() places them."""
    segments = supply.supply_segments()
    time = np.arange(0.0, (len(bits) + 1) * measure.UI, step)
    current = np.full_like(time, 2e-3)
    length = supply.SUPPLY_SETTLE + len(supply.TRANSITIONS)
    history = supply.padded(bits)
    for n in range(len(bits)):
        start = n * measure.UI
        inside = (time >= start) & (time < start + measure.UI)
        for pattern in segments[n // length][1]:
            if supply.pattern_of(history, n + 3) == pattern:
                current[inside] += ramp(*own[pattern], time[inside], start)
            if supply.pattern_of(history, n + 2) == pattern:
                current[inside] += ramp(*following[pattern], time[inside], start)
    return time, current


class SupplyTest(unittest.TestCase):

    def test_pattern_and_history(self):
        bits = [0, 0, 1, 1, 0, 1, 0, 0]
        self.assertEqual([supply.pattern_of(bits, n) for n in range(2, 8)],
                         [2, 1, 2, 3, 3, 1])
        self.assertEqual([supply.history_of(bits, n) for n in range(3, 8)],
                         [2, 5, 6, 7, 3])
        with self.assertRaises(MeasureError):
            supply.pattern_of(bits, 1)
        with self.assertRaises(MeasureError):
            supply.history_of(bits, 2)

    def test_every_history_once_in_each_segment(self):
        bits, measured = supply.supply_bits(3)
        self.assertEqual(len(bits), 3 * (supply.SUPPLY_SETTLE + len(supply.TRANSITIONS)))
        for segment in range(3):
            found = sorted(supply.history_of(supply.padded(bits), n + 3)
                           for s, n in measured if s == segment)
            self.assertEqual(found, list(range(8)))
        # the data stays steady across every code change
        length = supply.SUPPLY_SETTLE + len(supply.TRANSITIONS)
        for segment in range(1, 3):
            start = segment * length
            self.assertEqual(len(set(bits[start - 1:start + supply.SUPPLY_SETTLE])), 1)

    def test_history_shapes(self):
        bits, measured = supply.supply_bits(2)
        levels = [(5.0e-3 + 0.1e-3 * h, 5.0e-3 - 0.2e-3 * h) for h in range(8)]
        time, current = history_current(bits, measured, levels)
        shapes = supply.history_shapes(time, current, bits, measured, 0.0, 2)
        self.assertEqual(shapes.shape, (2, 8, supply.SHAPE))
        # the first and last parts see half a sample of the neighbouring bit
        expected = np.array([parts(*level) for level in levels])
        np.testing.assert_allclose(shapes[:, :, 1:-1], [expected[:, 1:-1]] * 2, rtol=0,
                                   atol=1e-9)
        self.assertGreater(shapes[0, 7, 1], shapes[0, 7, -2] + 1.5e-3)

    def test_missing_history_and_short_run_fail(self):
        bits, measured = supply.supply_bits(1)
        time, current = history_current(bits, measured, [(1e-3, 1e-3)] * 8)
        with self.assertRaisesRegex(MeasureError, "no bit of history 101"):
            supply.history_shapes(time, current, bits,
                                   [(s, n) for s, n in measured
                                    if supply.history_of(supply.padded(bits), n + 3) != 5],
                                   0.0, 1)
        with self.assertRaisesRegex(MeasureError, "outside"):
            supply.history_shapes(time[: len(time) // 2], current[: len(time) // 2], bits,
                                   measured, 0.0, 1)
        current[5] = np.nan
        with self.assertRaisesRegex(MeasureError, "nan"):
            supply.history_shapes(time, current, bits, measured, 0.0, 1)

    def unit_case(self):
        segments = supply.supply_segments()
        bits, measured = supply.supply_bits(len(segments))
        own = [(0.3e-3, 0.3e-3 + 0.2e-3 * p) for p in range(4)]
        following = [(0.9e-3 + 0.1e-3 * p, 0.5e-3) for p in range(4)]
        time, current = unit_current(bits, own, following)
        base = segments.index((supply.UNIT_FFE, ()))
        units = {index: patterns for index, (_, patterns) in enumerate(segments) if patterns}
        return time, current, bits, measured, base, units, own, following

    def test_unit_shares_split_own_and_next_bit(self):
        time, current, bits, measured, base, units, own, following = self.unit_case()
        found_own, found_next = supply.unit_shares(time, current, bits, measured, 0.0, base,
                                                    units)
        own_parts = np.array([parts(*share) for share in own])
        next_parts = np.array([parts(*share) for share in following])
        np.testing.assert_allclose(found_own[:, 1:-1], own_parts[:, 1:-1], rtol=0, atol=1e-9)
        np.testing.assert_allclose(found_next[:, 1:-1], next_parts[:, 1:-1], rtol=0, atol=1e-9)
        # a share booked to the wrong bit would be 0.4 mA off at the start
        self.assertGreater(np.abs(own_parts - next_parts)[:, 1].min(), 0.4e-3)

    def test_unit_shares_need_every_segment(self):
        time, current, bits, measured, base, units, _, _ = self.unit_case()
        second = sorted(units)[1]
        with self.assertRaisesRegex(MeasureError, "no measured bit"):
            supply.unit_shares(time, current, bits, [(s, n) for s, n in measured
                                                      if s != second], 0.0, base, units)
        with self.assertRaisesRegex(MeasureError, "bits against"):
            supply.unit_shares(time, current, bits, measured[:-1], 0.0, base, units)
        with self.assertRaisesRegex(MeasureError, "every pattern once"):
            supply.unit_shares(time, current, bits, measured, 0.0, base,
                                {**units, second: units[sorted(units)[0]]})
        current[100] = np.inf
        with self.assertRaisesRegex(MeasureError, "nan or inf"):
            supply.unit_shares(time, current, bits, measured, 0.0, base, units)

    def test_supply_deck_segments(self):
        segments = supply.supply_segments()
        self.assertEqual(segments[:len(supply.SUPPLY_FFE)],
                         [(code, ()) for code in supply.SUPPLY_FFE])
        self.assertEqual(sorted(p for _, pair in segments for p in pair), [0, 1, 2, 3])
        paths = {"header": Path("h.spice"), "netlist": CASES / "model_balancer_cells.sp"}
        deck = supply.deck_supply(paths, 10, 12, (0, 1, 2, 3), CASES / "model_balancer_top.sp")
        self.assertIn("Xibal dm dmb dp dpb dn2", deck)
        self.assertEqual(sum(line.endswith(" vbuf 0 muxbuf") for line in deck.splitlines()), 5)
        # pattern 10's bit 0 switches on in its pair's segment and off after it
        line = next(line for line in deck.splitlines() if line.startswith("Vc10_0 "))
        length = (supply.SUPPLY_SETTLE + len(supply.TRANSITIONS)) * measure.UI
        segment = next(index for index, (_, pair) in enumerate(segments) if 2 in pair)
        on = supply.SUPPLY_START + segment * length + supply.SUPPLY_LEAD
        numbers = line[line.index("(") + 1:-1].replace("{vdd}", "1").split()
        points = np.array(numbers, dtype=float).reshape(-1, 2)
        self.assertAlmostEqual(points[1, 0], on, delta=0.1e-12)
        self.assertEqual(list(points[:, 1]), [0, 0, 1] if segment == len(segments) - 1
                         else [0, 0, 1, 1, 0])

    def test_fill_codes(self):
        codes = supply.SUPPLY_FFE
        quadratic = np.array([[1 + 0.3 * k - 0.02 * k * k, 5 - k] for k in codes])
        filled = supply.fill_codes(codes, quadratic, 9)
        k = np.arange(9)
        np.testing.assert_allclose(filled[:, 0], 1 + 0.3 * k - 0.02 * k * k, rtol=1e-12)
        np.testing.assert_allclose(filled[:, 1], 5 - k, rtol=1e-12)
        for bad in ((0, 4, 8, 4), (2, 4, 8), (0, 8)):
            with self.subTest(codes=bad), self.assertRaises(MeasureError):
                supply.fill_codes(bad, np.zeros((len(bad), 2)), 9)

    def test_release_reset(self):
        with tempfile.TemporaryDirectory() as folder:
            for text, codes in (("8'hE4", (0, 1, 2, 3)), ("8'h1b", (3, 2, 1, 0)),
                                ("8'h00", (0, 0, 0, 0))):
                path = write(folder, "pkg.sv", f"localparam logic [7:0] RELEASE_RESET = {text};\n")
                self.assertEqual(measure.release_reset(path), codes)
            with self.assertRaises(MeasureError):
                measure.release_reset(write(folder, "pkg.sv", "localparam int RELEASE = 3;\n"))
        self.assertEqual(len(measure.release_reset()), 4)

    def test_balancer_instances(self):
        lines = supply.balancer_instances(CASES / "model_balancer_cells.sp",
                                           CASES / "model_balancer_top.sp")
        self.assertEqual([line.split() for line in lines],
                         [["Xibal", "dm", "dmb", "dp", "dpb", "dn2"]
                          + [f"c{p}_{b}" for p in ("00", "01", "10", "11") for b in range(3)]
                          + ["pcodeb0", "ncode0", "vddd", "vss", "ibal"]])
        with tempfile.TemporaryDirectory() as folder:
            top = write(folder, "top.sp", (CASES / "model_balancer_top.sp").read_text()
                        .replace("vddd vss ibal", "vddd vss sink"))
            with self.assertRaisesRegex(MeasureError, "0 ibal instances"):
                supply.balancer_instances(CASES / "model_balancer_cells.sp", top)
            top = write(folder, "top.sp", (CASES / "model_balancer_top.sp").read_text()
                        .replace("Xibal   dm dmb", "Xibal   gm dmb"))
            with self.assertRaisesRegex(MeasureError, "not the mux outputs"):
                supply.balancer_instances(CASES / "model_balancer_cells.sp", top)
            cells = write(folder, "cells.sp", (CASES / "model_balancer_cells.sp").read_text()
                          .replace(".subckt ibal", ".subckt sink"))
            with self.assertRaisesRegex(MeasureError, "no .subckt ibal"):
                supply.balancer_instances(cells, CASES / "model_balancer_top.sp")
            cells = write(folder, "cells.sp", (CASES / "model_balancer_cells.sp").read_text()
                          .replace("ibal dm dmb dp dpb dn2", "ibal dm dp dn2"))
            with self.assertRaisesRegex(MeasureError, "first ports"):
                supply.balancer_instances(cells, CASES / "model_balancer_top.sp")

    def test_data_wave(self):
        wave = supply.data_wave([0, 1, 1, 0], delay=measure.UI)
        points = wave[4:-1].split()
        self.assertEqual(points[:2], ["0.0000e+00", "0"])
        first = supply.SUPPLY_START + 2 * measure.UI
        self.assertAlmostEqual(float(points[2]), first, delta=1e-16)
        self.assertEqual(points[5], "{vdd}")
        self.assertEqual(supply.data_wave([1, 1], invert=True), "PWL(0.0000e+00 0)")


class ComparatorTest(unittest.TestCase):

    def test_no_sa_comp_fails(self):
        # no zero offsets and decision time stand in for a comparator not measured
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError) as caught:
                measure.measure_comparator(
                    write(folder, "h.spice", SIGNOFF_HEADER), CASES / "model_balancer_cells.sp",
                    Path(folder) / "comparator")
            self.assertIn("sa_comp", str(caught.exception))

    def test_no_sa_comp_fails_before_any_run(self):
        # the whole measurement stops at once: no ngspice run, no params.txt
        with tempfile.TemporaryDirectory() as folder:
            header = write(folder, "h.spice", SIGNOFF_HEADER)
            run = Path(folder) / "run"
            with self.assertRaises(SystemExit) as caught:
                measure.main([str(header), str(CASES / "model_balancer_cells.sp"), str(run)])
            self.assertIn("sa_comp", str(caught.exception.code))
            self.assertEqual(sorted(path.name for path in run.iterdir()), [])

    def test_sa_comp_ports_are_found(self):
        with tempfile.TemporaryDirectory() as folder:
            cells = write(folder, "cells.sp", ".subckt sa_comp inp inn clk q qb vdd vss\n"
                                              "R1 inp inn 1k\n.ends sa_comp\n")
            self.assertEqual(measure.subckt_ports(cells, "sa_comp"),
                             ["inp", "inn", "clk", "q", "qb", "vdd", "vss"])


# ---------------------------------------------------------------------------
# Parameter file and ngspice runs
# ---------------------------------------------------------------------------

class OutputTest(unittest.TestCase):

    def test_format(self):
        text = measure.format_params(["made here"], [("vddd", 0.7), ("v_trans", [0.35, 0.34])])
        self.assertEqual(text, "# made here\nvddd 0 0.7\nv_trans 0 0.35\nv_trans 1 0.34\n")

    def test_nan_value_fails(self):
        with self.assertRaises(MeasureError):
            measure.format_params([], [("z_pu", [50.0, float("nan")])])

    def fake_ngspice(self, folder, script):
        tools = Path(folder) / "tools"
        tools.mkdir()
        program = tools / "ngspice"
        program.write_text("#!/bin/sh\n" + script)
        program.chmod(program.stat().st_mode | stat.S_IEXEC)
        return str(tools) + os.pathsep + os.environ.get("PATH", "")

    def run_fake(self, script, step):
        with tempfile.TemporaryDirectory() as folder:
            path = self.fake_ngspice(folder, script)
            saved = os.environ["PATH"]
            os.environ["PATH"] = path
            try:
                runner = measure.Runner(Path(folder) / "run")
                paths = {"header": Path(folder) / "h.spice", "netlist": Path(folder) / "n.spice"}
                return step(runner, paths)
            finally:
                os.environ["PATH"] = saved

    def test_error_in_log_fails(self):
        with self.assertRaisesRegex(MeasureError, "ngspice reports"):
            self.run_fake("echo 'Error: unknown subckt: replica'\nexit 0\n",
                          lambda runner, paths: runner.run("deck", "* deck\n"))

    def test_exit_status_fails(self):
        with self.assertRaisesRegex(MeasureError, "exited 1"):
            self.run_fake("exit 1\n", lambda runner, paths: runner.run("deck", "* deck\n"))

    def test_missing_output_fails(self):
        with self.assertRaisesRegex(MeasureError, "no output"):
            self.run_fake("exit 0\n",
                          lambda runner, paths: measure.measure_replica(runner, paths, 0.7))

    def test_garbled_output_fails(self):
        script = "printf '0.5 0.46 0.525\\n1.5 0.47 ****\\n' > rep_pu.txt\n"
        with self.assertRaisesRegex(MeasureError, "not numeric"):
            self.run_fake(script, lambda runner, paths: measure.measure_replica(runner, paths, 0.7))

    def test_short_output_fails(self):
        script = "printf '0.5 0.46 0.525\\n1.5 0.47 0.525\\n' > rep_pu.txt\n"
        with self.assertRaisesRegex(MeasureError, "rows"):
            self.run_fake(script, lambda runner, paths: measure.measure_replica(runner, paths, 0.7))

    def test_garbled_supply_output_fails(self):
        script = "printf '0.0 5e-3\\n1e-12 ****\\n' > supply.txt\n"
        with self.assertRaisesRegex(MeasureError, "not numeric"):
            self.run_fake(script, lambda runner, paths: supply.supply_run(
                runner, "supply", "* deck\n"))
        with self.assertRaisesRegex(MeasureError, "no output"):
            self.run_fake("exit 0\n", lambda runner, paths: supply.supply_run(
                runner, "supply", "* deck\n"))

    def test_runner_holds_to_jobs(self):
        # each fake run logs its start and end around a pause, so the log
        # shows how many ran at once
        script = "echo start >> ../events\nsleep 0.3\necho end >> ../events\n"
        saved = measure.JOBS
        try:
            for jobs in (2, 1):
                measure.JOBS = jobs
                with self.subTest(jobs=jobs):
                    self.assertEqual(self.run_fake(script, self.three_at_once), jobs)
        finally:
            measure.JOBS = saved

    @staticmethod
    def three_at_once(runner, paths):
        threads = [threading.Thread(target=runner.run, args=(f"deck{k}", "* deck\n"))
                   for k in range(3)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        running, most = 0, 0
        for line in (runner.folder / "events").read_text().split():
            running += 1 if line == "start" else -1
            most = max(most, running)
        return most

    def test_command_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            header = write(folder, "h.spice", SIGNOFF_HEADER.replace(".param rref_scale=1.01", ""))
            with self.assertRaises(SystemExit) as caught:
                measure.main([str(header), str(header), str(Path(folder) / "run")])
        self.assertIn("rref_scale", str(caught.exception.code))


class JobsTest(unittest.TestCase):

    def jobs(self, environment):
        script = "import sys; sys.path.insert(0, sys.argv[1]); import measure; print(measure.JOBS)"
        clean = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, "-c", script, BENCH], env={**clean, **environment},
                                capture_output=True, text=True, check=True)
        return int(result.stdout)

    def test_one_run_at_a_time_under_signoff(self):
        self.assertEqual(self.jobs({"SIGNOFF_DIR": "/tmp/signoff_run"}), 1)
        self.assertEqual(self.jobs({}), 2)
        self.assertEqual(self.jobs({"SIGNOFF_DIR": ""}), 2)


# ---------------------------------------------------------------------------
# Supply part of the parameter file
# ---------------------------------------------------------------------------

class MergeTest(unittest.TestCase):

    measured = CASES / "supply_measured.txt"
    part = CASES / "supply_part.txt"

    def test_merged_file_holds_both(self):
        with tempfile.TemporaryDirectory() as folder:
            merged = supply.merge(self.measured, self.part, Path(folder) / "params.txt")
            self.assertEqual(merged.read_text(),
                             self.measured.read_text() + self.part.read_text())
            names = supply.entry_names(merged)
        self.assertEqual(names, {"vddd", "ui", "z_pu"} | set(supply.NAMES))
        self.assertEqual(len(supply.NAMES), 3 + 8 + 4)

    def test_entry_names_of_measure_part(self):
        self.assertEqual(supply.entry_names(self.measured), {"vddd", "ui", "z_pu"})

    def test_supply_entries_twice_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            both = write(folder, "both.txt", self.measured.read_text() + "tank_r 0 0.5\n")
            with self.assertRaisesRegex(MeasureError, "already holds tank_r"):
                supply.merge(both, self.part, Path(folder) / "params.txt")
            with self.assertRaisesRegex(MeasureError, "already holds"):
                supply.merge(self.part, self.part, Path(folder) / "params.txt")

    def test_incomplete_or_garbled_part_fails(self):
        text = self.part.read_text()
        cases = {
            "no unit 11": "".join(line for line in text.splitlines(keepends=True)
                                  if not line.startswith("ibal_unit_11 ")),
            "no tank": "".join(line for line in text.splitlines(keepends=True)
                               if not line.startswith("tank_c ")),
            "short line": text.replace("drv_shape_101 1 ", "drv_shape_101 "),
            "measure part": self.measured.read_text(),
            "empty": "",
        }
        for name, case in cases.items():
            with tempfile.TemporaryDirectory() as folder, self.subTest(case=name):
                part = write(folder, "supply.txt", case)
                with self.assertRaises(MeasureError):
                    supply.merge(self.measured, part, Path(folder) / "params.txt")
                self.assertFalse((Path(folder) / "params.txt").exists())

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "cannot read"):
                supply.merge(self.measured, Path(folder) / "absent.txt",
                             Path(folder) / "params.txt")
            with self.assertRaisesRegex(MeasureError, "cannot read"):
                supply.merge(Path(folder) / "absent.txt", self.part, Path(folder) / "params.txt")


    def test_command_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            header = write(folder, "h.spice", SIGNOFF_HEADER.replace(".param cap_scale=1.2", ""))
            with self.assertRaises(SystemExit) as caught:
                supply.main([str(header), str(header), str(Path(folder) / "run")])
            self.assertIn("cap_scale", str(caught.exception.code))
            with self.assertRaises(SystemExit) as caught:
                supply.main([str(header), str(header), str(Path(folder) / "run"), "--params"])
            self.assertIn("usage", str(caught.exception.code))


if __name__ == "__main__":
    unittest.main()


class LevelDeckTest(unittest.TestCase):
    """The model's settled levels come from the whole driver as driver.sp wires it."""

    def test_deck_uses_driver_and_its_nodesets(self):
        data = {"dm": 1, "dmb": 0, "dp": 0, "dpb": 1}
        nodesets = [".nodeset v(padp)=0.45 v(padn)=0.25",
                    ".nodeset v(xdrv.xsidep.g0main_in)=0.7 v(xdrv.xsidep.xg0main_drv.x1)=0"]
        deck = measure.deck_level({"header": "h.spice", "netlist": "n.spice"}, 0.7, 51, 47, 8,
                                  "trans", data, nodesets)
        self.assertIn("driver.sp", deck)
        self.assertIn("Xdrv dm dmb dp dpb", deck)
        self.assertIn("v(xdrv.xsidep.g0main_in)=0.7", deck)
        self.assertIn("v(padp)=0.45", deck)
        self.assertNotIn(" v(xsidep.", deck)
        self.assertIn("Vdpb dpb 0 {vdd}", deck)
        self.assertIn("Vdp dp 0 0", deck)
        self.assertIn("\nop\n", deck)

    def test_read_level(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pads.txt"
            path.write_text(" 0.000000e+00  4.500000e-01  2.750000e-01\n")
            self.assertAlmostEqual(measure.read_level(path, 0.7), 0.175, places=9)
            path.write_text(" 0.000000e+00  2.750000e-01  4.500000e-01\n")
            with self.assertRaises(MeasureError):
                measure.read_level(path, 0.7)
            path.write_text(" 0.000000e+00  4.5e-01 garbled\n")
            with self.assertRaises(MeasureError):
                measure.read_level(path, 0.7)
            with self.assertRaises(MeasureError):
                measure.read_level(Path(folder) / "missing.txt", 0.7)
