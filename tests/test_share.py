# ---------------------------------------------------------------------------
# test_share.py : own-bit share of the balance units in supply.py
# ---------------------------------------------------------------------------
import os
import sys
import unittest
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent.parent / "bench"
CASES = BENCH.parent / "tests" / "cases"
sys.path.insert(0, str(BENCH))
import measure  # noqa: E402
import supply   # noqa: E402
from measure import MeasureError  # noqa: E402


def flat(values):
    """Shapes that hold each value over the whole bit, (patterns, SHAPE)."""
    return np.repeat(np.asarray(values, dtype=float)[:, None], supply.SHAPE, axis=1)


def unit_run(segments, own, following, step=0.125e-12):
    """1 mA everywhere, plus own[p] (A) over every bit of pattern p and
    following[p] over the bit after it, in the segments that hold p. Bit
    windows start at 0."""
    bits, _ = supply.supply_bits(len(segments))
    time = np.arange(0.0, (len(bits) + 1) * measure.UI, step)
    current = np.full_like(time, 1e-3)
    length = supply.SUPPLY_SETTLE + len(supply.TRANSITIONS)
    history = supply.padded(bits)
    for n in range(len(bits)):
        inside = (time >= n * measure.UI) & (time < (n + 1) * measure.UI)
        for pattern in segments[n // length][1]:
            if supply.pattern_of(history, n + 3) == pattern:
                current[inside] += own[pattern]
            if supply.pattern_of(history, n + 2) == pattern:
                current[inside] += following[pattern]
    return time, current


def split(segments, time, current):
    bits, measured = supply.supply_bits(len(segments))
    return supply.unit_shares(time, current, bits, measured, 0.0,
                              segments.index((supply.UNIT_FFE, ())),
                              {index: patterns for index, (_, patterns) in enumerate(segments)
                               if patterns})


class OwnShareTest(unittest.TestCase):

    def test_known_answer(self):
        # 1.5 mA in the own bit and 0.5 mA in the next is a share of 0.75;
        # the shares swapped would give 0.25, twice the charge 0.857
        shares = supply.own_shares(flat([1.5e-3] * 4), flat([0.5e-3] * 4))
        np.testing.assert_allclose(shares, [0.75] * 4, rtol=1e-12)

    def test_charge_not_peak(self):
        # a ramp from 0 to 2 mA holds 1 mA of mean current, so against a
        # flat 1 mA next bit the share is one half
        ramp = np.linspace(0.0, 2e-3, supply.SHAPE)
        shares = supply.own_shares(np.tile(ramp, (4, 1)), flat([1e-3] * 4))
        np.testing.assert_allclose(shares, [0.5] * 4, rtol=1e-12)

    def test_least_over_patterns_in_both_orders(self):
        own = np.array([0.9, 0.6, 0.8, 0.7]) * 2e-3
        figures = supply.share_figures(flat(own), flat(2e-3 - own))
        self.assertAlmostEqual(figures["ibal_own_share"], 0.6, places=12)
        self.assertAlmostEqual(figures["ibal_own_share_01"], 0.6, places=12)
        self.assertAlmostEqual(figures["ibal_own_share_00"], 0.9, places=12)
        figures = supply.share_figures(flat(own[::-1]), flat((2e-3 - own)[::-1]))
        self.assertAlmostEqual(figures["ibal_own_share"], 0.6, places=12)
        self.assertAlmostEqual(figures["ibal_own_share_10"], 0.6, places=12)
        self.assertAlmostEqual(figures["ibal_own_11_code7_ma"], 1.8, places=9)

    def test_share_outside_zero_to_one_fails(self):
        # a negative next bit puts the share above 1, a negative own bit below 0
        with self.assertRaisesRegex(MeasureError, "outside 0 to 1"):
            supply.own_shares(flat([2e-3, 2e-3, 2e-3, 2e-3]), flat([0.5e-3, -0.1e-3, 0.5e-3, 0.5e-3]))
        with self.assertRaisesRegex(MeasureError, "pattern 11's own-bit share"):
            supply.own_shares(flat([1e-3, 1e-3, 1e-3, -0.2e-3]), flat([1e-3] * 4))

    def test_no_charge_fails(self):
        with self.assertRaisesRegex(MeasureError, "pattern 10's units draw"):
            supply.own_shares(flat([1e-3, 1e-3, 0.0, 1e-3]), flat([1e-3, 1e-3, 0.0, 1e-3]))
        # leakage alone, well below a unit set's 2 mA
        with self.assertRaisesRegex(MeasureError, "no current"):
            supply.own_shares(flat([1e-3, 1e-3, 1e-3, 40e-6]), flat([1e-3, 1e-3, 1e-3, 40e-6]))

    def test_garbled_or_missing_shapes_fail(self):
        for own, following in ((flat([1e-3] * 3), flat([1e-3] * 3)),
                               (flat([1e-3] * 4), flat([1e-3] * 4)[:, :5]),
                               (None, None),
                               (np.zeros((4, 0)), np.zeros((4, 0)))):
            with self.subTest(shape=np.shape(own)), self.assertRaises(MeasureError):
                supply.own_shares(own, following)
        bad = flat([1e-3] * 4)
        bad[2, 7] = np.nan
        with self.assertRaisesRegex(MeasureError, "nan or inf"):
            supply.own_shares(bad, flat([1e-3] * 4))

    def test_from_a_run_of_the_unit_segments(self):
        segments = supply.share_segments()
        own = np.array([1.7, 1.1, 1.4, 0.9]) * 1e-3
        following = np.array([0.3, 0.9, 0.35, 1.1]) * 1e-3
        time, current = unit_run(segments, own, following)
        found_own, found_next = split(segments, time, current)
        figures = supply.share_figures(found_own, found_next)
        # the first and last parts of a window see half a sample of the next bit
        expected = own / (own + following)
        for index, pattern in enumerate(supply.PATTERNS):
            self.assertAlmostEqual(figures[f"ibal_own_share_{pattern}"], expected[index], delta=5e-3)
        self.assertAlmostEqual(figures["ibal_own_share"], 0.45, delta=5e-3)

    def test_unit_segments(self):
        segments = supply.share_segments()
        self.assertEqual(segments, [(supply.UNIT_FFE, ())]
                         + [(supply.UNIT_FFE, pair) for pair in supply.UNIT_PAIRS])
        self.assertEqual(supply.supply_segments()[-len(segments):], segments)
        paths = {"header": Path("h.spice"), "netlist": CASES / "model_balancer_cells.sp"}
        deck = supply.deck_supply(paths, 10, 12, (0, 1, 2, 3), CASES / "model_balancer_top.sp",
                                  segments)
        self.assertIn(f"tran 2.0e-12 {supply.supply_stop(3):.4e} ", deck)
        self.assertIn("Xibal dm dmb dp dpb dn2 c00_0", deck)
        # FFE code 8 throughout: every select high
        line = next(line for line in deck.splitlines() if line.startswith("Vsel8 "))
        self.assertNotIn(" 0)", line.replace("{vdd}", "1"))


class CommandTest(unittest.TestCase):

    def test_argument_forms(self):
        for argv in (["--shares", "tt"], ["--shares", "--corner", "tt"],
                     ["--shares", "--corner", "tt", "x", "--params", "p.txt"],
                     ["--shares", "--corner", "--x", "folder"]):
            with self.subTest(argv=argv), self.assertRaises(SystemExit) as caught:
                supply.main(argv)
            self.assertIn("usage", str(caught.exception.code))

    def test_not_under_signoff_fails(self):
        saved = {name: os.environ.pop(name, None)
                 for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        try:
            with self.assertRaises(SystemExit) as caught:
                supply.main(["--shares"])
            self.assertIn("not run by signoff", str(caught.exception.code))
        finally:
            os.environ.update({name: value for name, value in saved.items() if value})


if __name__ == "__main__":
    unittest.main()
