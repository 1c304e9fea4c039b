# ---------------------------------------------------------------------------
# test_crossings.py : crossings, jitter, slot spread and skew on known edges
# ---------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossings  # noqa: E402
import prbs       # noqa: E402

UI = 62.5e-12
EDGE = 10e-12
VDD = 0.7


def nrz(bits, offsets, delay=0.0, invert=False, step=0.1e-12):
    """Rail-to-rail NRZ whose edge k is centred at k UI + offsets[k] + delay."""
    times, values = [0.0], [float(bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = k * UI + offsets[k] + delay
            times += [centre - EDGE / 2, centre + EDGE / 2]
            values += [float(bits[k - 1]), float(bits[k])]
    times.append(len(bits) * UI)
    values.append(float(bits[-1]))
    grid = np.arange(0, len(bits) * UI, step)
    wave = np.interp(grid, times, values)
    if invert:
        wave = 1 - wave
    return grid, VDD * wave


class Crossings(unittest.TestCase):

    def test_times_and_directions(self):
        t, v = nrz([0, 1, 1, 0, 1], np.zeros(5), delay=3e-12)
        times, directions = crossings.crossings(t, v, VDD / 2)
        self.assertTrue(np.allclose(times, np.array([1, 3, 4]) * UI + 3e-12, atol=1e-15))
        self.assertEqual(list(directions), [1, -1, 1])

    def test_level_moves_crossing(self):
        t = np.array([0, 10e-12])
        v = np.array([0, VDD])
        self.assertAlmostEqual(crossings.crossings(t, v, 0.25 * VDD)[0][0], 2.5e-12, delta=1e-16)
        self.assertAlmostEqual(crossings.crossings(t, v, 0.75 * VDD)[0][0], 7.5e-12, delta=1e-16)

    def test_window(self):
        t, v = nrz([0, 1, 0, 1, 0, 1], np.zeros(6))
        times, _ = crossings.crossings(t, v, VDD / 2, start=1.5 * UI, stop=4.5 * UI)
        self.assertTrue(np.allclose(times, np.array([2, 3, 4]) * UI, atol=1e-15))

    def test_garbled(self):
        cases = {
            "nan": (np.array([0, 1, 2.0]), np.array([0, np.nan, 1])),
            "backwards": (np.array([0, 2, 1.0]), np.array([0, 1, 0.0])),
            "lengths": (np.array([0, 1, 2.0]), np.array([0, 1.0])),
            "one sample": (np.array([0.0]), np.array([0.0])),
        }
        for name, (t, v) in cases.items():
            with self.subTest(case=name), self.assertRaises(crossings.CrossingError):
                crossings.crossings(t, v, 0.5)


class PatternJitter(unittest.TestCase):

    def test_known_spread(self):
        bits = prbs.prbs7(127)
        offsets = np.where(np.arange(127) % 3 == 0, 3e-12, -2e-12)
        t, v = nrz(bits, offsets)
        self.assertAlmostEqual(crossings.pattern_jitter_pp(t, v, VDD / 2, UI), 5e-12, delta=0.05e-12)

    def test_doubled_spread(self):
        bits = prbs.prbs7(127)
        offsets = np.where(np.arange(127) % 3 == 0, 6e-12, -4e-12)
        t, v = nrz(bits, offsets)
        self.assertAlmostEqual(crossings.pattern_jitter_pp(t, v, VDD / 2, UI), 10e-12, delta=0.05e-12)

    def test_grid_phase_near_half_ui(self):
        # The crossings sit about half a UI off the time origin, where a
        # plain modulo would split them across the wrap.
        bits = prbs.prbs7(127)
        offsets = np.where(np.arange(127) % 2 == 0, 32.5e-12, 29.5e-12)
        t, v = nrz(bits, offsets)
        self.assertAlmostEqual(crossings.pattern_jitter_pp(t, v, VDD / 2, UI), 3e-12, delta=0.05e-12)

    def test_clean_edges(self):
        bits = prbs.prbs7(127)
        t, v = nrz(bits, np.zeros(127), delay=17e-12)
        self.assertLess(crossings.pattern_jitter_pp(t, v, VDD / 2, UI), 0.01e-12)

    def test_too_few_crossings(self):
        t, v = nrz([0, 0, 1, 1], np.zeros(4))
        with self.assertRaises(crossings.CrossingError):
            crossings.pattern_jitter_pp(t, v, VDD / 2, UI)


class SlotSpread(unittest.TestCase):

    def wave(self, per_slot, delay=0.0):
        bits = prbs.prbs7(127)
        offsets = np.array([per_slot[k % 4] for k in range(127)])
        return nrz(bits, offsets, delay=delay)

    def test_known_slot_means(self):
        per_slot = np.array([0.0, 1.5e-12, -0.5e-12, 0.7e-12])
        t, v = self.wave(per_slot)
        means = crossings.slot_means(t, v, VDD / 2, UI)
        self.assertTrue(np.allclose(means - means[0], per_slot - per_slot[0], atol=0.02e-12))
        self.assertAlmostEqual(crossings.slot_spread(t, v, VDD / 2, UI), 2.0e-12, delta=0.02e-12)

    def test_doubled_offsets(self):
        per_slot = np.array([0.0, 3.0e-12, -1.0e-12, 1.4e-12])
        t, v = self.wave(per_slot)
        self.assertAlmostEqual(crossings.slot_spread(t, v, VDD / 2, UI), 4.0e-12, delta=0.02e-12)

    def test_late_slot_either_order(self):
        for late in range(4):
            for sign in (1, -1):
                with self.subTest(late=late, sign=sign):
                    per_slot = np.zeros(4)
                    per_slot[late] = sign * 2e-12
                    t, v = self.wave(per_slot)
                    means = crossings.slot_means(t, v, VDD / 2, UI)
                    pick = means.argmax() if sign > 0 else means.argmin()
                    self.assertEqual(pick, late)
                    self.assertAlmostEqual(means[late] - np.delete(means, late).mean(),
                                           sign * 2e-12, delta=0.02e-12)
                    self.assertAlmostEqual(crossings.slot_spread(t, v, VDD / 2, UI), 2e-12,
                                           delta=0.02e-12)

    def test_origin_rotates_slots(self):
        per_slot = np.array([0.0, 1.0e-12, 2.0e-12, 3.0e-12])
        t, v = self.wave(per_slot)
        means = crossings.slot_means(t, v, VDD / 2, UI, origin=UI)
        self.assertTrue(np.allclose(means - means[0], np.roll(per_slot, -1) - per_slot[1],
                                    atol=0.02e-12))

    def test_grid_near_half_ui(self):
        per_slot = np.array([1.5e-12, -1.5e-12, 0.0, 0.0])
        t, v = self.wave(per_slot, delay=31e-12)
        self.assertAlmostEqual(crossings.slot_spread(t, v, VDD / 2, UI), 3e-12, delta=0.02e-12)

    def test_equal_slots(self):
        t, v = self.wave(np.zeros(4), delay=5e-12)
        self.assertLess(crossings.slot_spread(t, v, VDD / 2, UI), 0.01e-12)

    def test_empty_slot_fails(self):
        # a clock pattern at a quarter of the bit rate crosses in two slots only
        bits = [0, 0, 1, 1] * 20
        t, v = nrz(bits, np.zeros(len(bits)))
        with self.assertRaises(crossings.CrossingError):
            crossings.slot_spread(t, v, VDD / 2, UI)

    def test_garbled_fails(self):
        t, v = self.wave(np.zeros(4))
        v = v.copy()
        v[100] = np.nan
        with self.assertRaises(crossings.CrossingError):
            crossings.slot_spread(t, v, VDD / 2, UI)
        with self.assertRaises(crossings.CrossingError):
            crossings.slot_spread(t[:1], v[:1], VDD / 2, UI)
        with self.assertRaises(crossings.CrossingError):
            crossings.slot_spread(t, np.zeros_like(v), VDD / 2, UI)


class Skew(unittest.TestCase):

    def pair(self, rising_lag, falling_lag):
        bits = prbs.prbs7(127)
        t, v = nrz(bits, np.zeros(127))
        lag = np.zeros(127)
        for k in range(1, 127):
            if bits[k] != bits[k - 1]:
                lag[k] = rising_lag if bits[k] else falling_lag
        _, vb = nrz(bits, lag, invert=True)
        return t, v, vb

    def test_larger_side_either_order(self):
        for rising, falling, expected in ((2e-12, -1e-12, 2e-12), (1e-12, -3e-12, 3e-12),
                                          (-1.5e-12, 0.5e-12, 1.5e-12)):
            with self.subTest(rising=rising, falling=falling):
                t, v, vb = self.pair(rising, falling)
                self.assertAlmostEqual(crossings.skew(t, v, vb, VDD / 2), expected, delta=0.02e-12)

    def test_matched(self):
        t, v, vb = self.pair(0.0, 0.0)
        self.assertLess(crossings.skew(t, v, vb, VDD / 2), 0.01e-12)

    def test_not_a_complement(self):
        t, v, _ = self.pair(0.0, 0.0)
        with self.assertRaises(crossings.CrossingError):
            crossings.skew(t, v, np.zeros_like(v), VDD / 2)


if __name__ == "__main__":
    unittest.main()
