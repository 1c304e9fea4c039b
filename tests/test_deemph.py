# ---------------------------------------------------------------------------
# test_deemph.py : levels, de-emphasis and steps of bench/deemph.py
# ---------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import deemph  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7


def settling(levels, tau, step=1e-12):
    """Pad differential that settles to each bit's level with one time constant."""
    time = np.arange(0.0, deemph.bit_start(len(levels)) + step / 2, step)
    wave = np.full_like(time, levels[0])
    for index in range(1, len(levels)):
        start = deemph.bit_start(index)
        after = time >= start
        begin = np.interp(start, time, wave)
        wave[after] = levels[index] + (begin - levels[index]) * np.exp(-(time[after] - start) / tau)
    return time, wave


# ---------------------------------------------------------------------------
# De-emphasis and steps
# ---------------------------------------------------------------------------

class DeemphasisTest(unittest.TestCase):

    def test_known_levels(self):
        values = deemph.deemphasis_db([0.35, 0.35, 0.35], [0.35, 0.175, 0.0875])
        np.testing.assert_allclose(values, [0.0, 6.0206, 12.0412], atol=1e-4)

    def test_swapped_levels_are_negative(self):
        self.assertLess(deemph.deemphasis_db([0.175], [0.35])[0], -6.0)

    def test_bad_levels_fail(self):
        for trans, steady in (([0.35], [0.0]), ([-0.35], [0.175]), ([np.nan], [0.175])):
            with self.assertRaises(MeasureError):
                deemph.deemphasis_db(trans, steady)

    def test_step_both_orders(self):
        self.assertEqual(deemph.largest_step([0.0, 1.1, 1.6, 2.1]), (1.1, 1))
        step, code = deemph.largest_step([0.0, 0.5, 1.0, 2.1])
        self.assertAlmostEqual(step, 1.1)
        self.assertEqual(code, 3)

    def test_negative_step_counts_by_size(self):
        step, code = deemph.largest_step([0.0, 0.5, -0.3, 0.2])
        self.assertAlmostEqual(step, -0.8)
        self.assertEqual(code, 2)

    def test_one_code_fails(self):
        with self.assertRaises(MeasureError):
            deemph.largest_step([3.0])


# ---------------------------------------------------------------------------
# Settled levels
# ---------------------------------------------------------------------------

class LevelTest(unittest.TestCase):

    def test_swing_from_bits(self):
        trans, steady = deemph.swing([-0.175, 0.35, 0.175, -0.35, -0.175])
        self.assertAlmostEqual(trans, 0.35)
        self.assertAlmostEqual(steady, 0.175)

    def test_inverted_swing_fails(self):
        with self.assertRaises(MeasureError):
            deemph.swing([0.175, -0.35, -0.175, 0.35, 0.175])

    def test_pattern_without_steady_bit_fails(self):
        with self.assertRaises(MeasureError):
            deemph.swing([0.0, 0.35, -0.35, 0.35], bits=(0, 1, 0, 1))

    def test_settled_wave(self):
        levels = [-0.175, 0.35, 0.175, -0.35, -0.175]
        time, wave = settling(levels, 10e-12)
        np.testing.assert_allclose(deemph.bit_levels(time, wave), levels, atol=1e-6)

    def test_slow_wave_fails(self):
        time, wave = settling([-0.175, 0.35, 0.175, -0.35, -0.175], 40e-12)
        with self.assertRaises(MeasureError):
            deemph.bit_levels(time, wave)

    def test_window_outside_run_fails(self):
        time, wave = settling([0.0, 0.35], 10e-12)
        with self.assertRaises(MeasureError):
            deemph.settled_level(time, wave, time[-1] + 10e-12)


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

class OutputTest(unittest.TestCase):

    def test_known_case(self):
        time, pad = deemph.read_levels(CASES / "deemph_levels_good.txt", VDD)
        trans, steady = deemph.swing(deemph.bit_levels(time, pad))
        self.assertAlmostEqual(trans, 0.35, places=6)
        self.assertAlmostEqual(steady, 0.175, places=6)
        self.assertAlmostEqual(float(deemph.deemphasis_db([trans], [steady])[0]), 6.0206,
                               places=3)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_levels(CASES / "deemph_no_such_file.txt", VDD)

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_levels(CASES / "deemph_levels_garbled.txt", VDD)

    def test_short_run_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_levels(CASES / "deemph_levels_short.txt", VDD)

    def test_level_outside_rails_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_levels(CASES / "deemph_levels_good.txt", 0.3)


if __name__ == "__main__":
    unittest.main()
