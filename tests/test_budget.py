# ---------------------------------------------------------------------------
# test_budget.py : statistical eye and bathtub against known answers
# ---------------------------------------------------------------------------
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import budget  # noqa: E402

UI = 62.5e-12
STEP = UI / 32


def waveforms(taps, level=0.1, peak_ui=10.0, length_ui=40.0, width_ui=1.0):
    """Pulse and zeros for a response whose samples a UI apart from the
    peak are the given taps (cursor first); triangles of width_ui a tap."""
    time = np.arange(int(length_ui * 32)) * STEP
    response = np.zeros_like(time)
    for index, tap in enumerate(taps):
        centre = (peak_ui + index) * UI
        response += tap * np.clip(1 - np.abs(time - centre) / (width_ui * UI), 0, None)
    zeros = np.full_like(time, -level)
    return time, zeros + response, zeros


def q_log10(x):
    return norm.logsf(x) / math.log(10)


class SingleBitResponse(unittest.TestCase):
    def test_cursor_only(self):
        # cursor 6 mV, 1 mV noise: the half-opening is 3 sigma
        time, pulse, zeros = waveforms([6e-3], level=3e-3)
        result = budget.estimate(time, pulse, zeros, noise_mv=1.0, jitter_ps=0.0)
        self.assertAlmostEqual(result["ber_log10"], q_log10(3.0), delta=0.01)
        self.assertAlmostEqual(result["phase_ui"], 0.0, delta=1e-9)

    def test_noise_factor_of_two(self):
        time, pulse, zeros = waveforms([6e-3], level=3e-3)
        result = budget.estimate(time, pulse, zeros, noise_mv=2.0, jitter_ps=0.0)
        self.assertAlmostEqual(result["ber_log10"], q_log10(1.5), delta=0.01)

    def test_one_post_cursor(self):
        # cursor 8 mV, post-cursor 2 mV: levels 4 +- 1 mV
        time, pulse, zeros = waveforms([8e-3, 2e-3], level=5e-3)
        result = budget.estimate(time, pulse, zeros, noise_mv=1.0, jitter_ps=0.0)
        expected = math.log10(0.5 * (norm.sf(5.0) + norm.sf(3.0)))
        self.assertAlmostEqual(result["ber_log10"], expected, delta=0.01)

    def test_offset_sign(self):
        # a zeros level off the midpoint by +1 mV: the errors of the two symbols differ
        time, pulse, zeros = waveforms([8e-3], level=3e-3)
        result = budget.estimate(time, pulse, zeros, noise_mv=1.0, jitter_ps=0.0)
        expected = math.log10(0.5 * (norm.sf(5.0) + norm.sf(3.0)))
        self.assertAlmostEqual(result["ber_log10"], expected, delta=0.01)
        cursor, isi, offset = budget.taps_at(*budget.single_bit_response(time, pulse, zeros),
                                             UI, 10 * UI)
        self.assertAlmostEqual(offset, 1e-3, delta=1e-9)
        self.assertAlmostEqual(cursor, 8e-3, delta=1e-9)

    def test_jitter_closes_a_narrow_pulse(self):
        # triangle of half-width 1 UI: 5 ps rms jitter must raise the error rate
        time, pulse, zeros = waveforms([12e-3], level=6e-3)
        still = budget.estimate(time, pulse, zeros, noise_mv=1.0, jitter_ps=0.0)
        moving = budget.estimate(time, pulse, zeros, noise_mv=1.0, jitter_ps=5.0)
        self.assertGreater(moving["ber_log10"], still["ber_log10"] + 1.0)
        # against a direct average over Gaussian sampling times
        offsets = np.linspace(-4, 4, 2001) * 5e-12
        weights = norm.pdf(offsets, scale=5e-12)
        weights /= weights.sum()
        # off the peak the same triangle sits on a neighbour, so one level
        # stays at 6 mV and the other falls as 6 mV (1 - 2 |t| / UI)
        closing = 6e-3 * (1 - 2 * np.abs(offsets) / UI)
        rates = 0.5 * (norm.sf(6.0) + norm.sf(closing / 1e-3))
        expected = math.log10(np.sum(weights * rates))
        self.assertAlmostEqual(moving["ber_log10"], expected, delta=0.1)


class BestPhase(unittest.TestCase):
    def test_best_phase_either_side(self):
        # a post-cursor, then the same response mirrored in time: the best
        # phase must mirror too
        best = []
        for taps, peak in (([10e-3, 6e-3], 10.0), ([6e-3, 10e-3], 9.0)):
            time, pulse, zeros = waveforms(taps, level=8e-3, peak_ui=peak, width_ui=1.5)
            offsets, log10_ber = budget.bathtub(time, pulse, zeros, noise_mv=1.0, jitter_ps=0.0)
            best.append(offsets[int(np.argmin(log10_ber))])
        self.assertNotEqual(best[0], 0.0)
        self.assertAlmostEqual(best[0], -best[1], delta=1e-9)

    def test_width(self):
        time, pulse, zeros = waveforms([20e-3], level=10e-3)
        result = budget.estimate(time, pulse, zeros, noise_mv=1.0, jitter_ps=0.0)
        # off the peak one level falls as 10 mV (1 - 2 |t| / UI), and half of
        # its tail must stay under 1e-12
        expected = 1 - norm.isf(2e-12) / 10.0
        self.assertAlmostEqual(result["width_ui"], expected, delta=2 / 64 + 1e-9)


class BadInput(unittest.TestCase):
    def test_lengths(self):
        time, pulse, zeros = waveforms([6e-3])
        with self.assertRaises(budget.BudgetError):
            budget.estimate(time, pulse[:-1], zeros)

    def test_not_finite(self):
        time, pulse, zeros = waveforms([6e-3])
        pulse[100] = np.nan
        with self.assertRaises(budget.BudgetError):
            budget.estimate(time, pulse, zeros)

    def test_uneven_grid(self):
        time, pulse, zeros = waveforms([6e-3])
        time[50] += STEP / 3
        with self.assertRaises(budget.BudgetError):
            budget.estimate(time, pulse, zeros)

    def test_no_pulse(self):
        time, pulse, zeros = waveforms([-6e-3])
        with self.assertRaises(budget.BudgetError):
            budget.estimate(time, pulse, zeros)

    def test_two_grids(self):
        time, pulse, zeros = waveforms([6e-3])
        with self.assertRaises(budget.BudgetError):
            budget.one_grid((time, pulse), (time + STEP / 2, zeros))
        with self.assertRaises(budget.BudgetError):
            budget.one_grid((time, pulse), (time[:-1], zeros[:-1]))

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wave.txt"
            path.write_text("0 0.1\n1e-12 x\n")
            with self.assertRaises(budget.BudgetError):
                budget.read_waveform(path)
            with self.assertRaises(budget.BudgetError):
                budget.read_waveform(Path(folder) / "missing.txt")


if __name__ == "__main__":
    unittest.main()
