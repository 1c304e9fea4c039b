# ---------------------------------------------------------------------------
# test_release.py : pad crossings, gaps and picks of the release bench
# ---------------------------------------------------------------------------
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import release  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
EDGE = 12e-12               # pad edge of the known steps, 0 to 100 %
LOW, HIGH = -0.35, -0.18    # pad levels before and after a group rises
PATHS = {"header": "header.spice", "netlist": "netlist.spice"}


def pad_wave(rise_delays, fall_delays, step=0.25e-12, low=LOW, high=HIGH):
    """Pad wave whose step k is centred its delay after source step k."""
    starts = release.schedule()
    stop = starts[-1] + release.HOLD
    time = np.arange(0.0, stop, step)
    wave = np.full_like(time, low)
    for group in range(release.GROUPS):
        for index, delay, sign in ((2 * group, rise_delays[group], 1),
                                   (2 * group + 1, fall_delays[group], -1)):
            centre = starts[index] + release.DATA_EDGE / 2 + delay
            ramp = np.clip((time - centre) / EDGE + 0.5, 0.0, 1.0)
            wave += sign * (high - low) * ramp
    return time, wave


def known(rise, fall):
    return {("main", "rise"): np.array(rise) * PS, ("main", "fall"): np.array(fall) * PS,
            ("post", "rise"): np.array(rise) * PS, ("post", "fall"): np.array(fall) * PS}


def printed(out, name):
    return [value for key, value in out if key == name]


class Crossings(unittest.TestCase):

    def test_known_delays(self):
        rise, fall = [50.0, 53.0, 56.5, 59.0], [48.0, 51.5, 54.0, 57.5]
        delays = release.step_delays(*pad_wave(np.array(rise) * PS, np.array(fall) * PS),
                                     release.schedule())
        np.testing.assert_allclose(delays["rise"] / PS, rise, atol=0.02)
        np.testing.assert_allclose(delays["fall"] / PS, fall, atol=0.02)

    def test_factor_two_in_delay(self):
        rise = np.array([30.0, 33.0, 36.0, 39.0]) * PS
        single = release.step_delays(*pad_wave(rise, rise), release.schedule())
        double = release.step_delays(*pad_wave(2 * rise, 2 * rise), release.schedule())
        np.testing.assert_allclose(double["rise"], 2 * single["rise"], atol=0.02 * PS)
        np.testing.assert_allclose(double["fall"] / PS, [60, 66, 72, 78], atol=0.02)

    def test_swapped_edge_fails(self):
        delays = np.array([50.0, 53.0, 56.0, 59.0]) * PS
        time, wave = pad_wave(delays, delays)
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            release.step_delays(time, -wave, release.schedule())

    def test_no_step_fails(self):
        time = np.arange(0.0, 2e-9, 1e-12)
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            release.step_delays(time, np.full_like(time, LOW), release.schedule())

    def test_unsettled_pad_fails(self):
        delays = np.array([50.0, 53.0, 56.0, 59.0]) * PS
        time, wave = pad_wave(delays, delays)
        wave = wave + 1e-3 * np.sin(2 * np.pi * time / 40e-12)
        with self.assertRaisesRegex(MeasureError, "pad moves"):
            release.step_delays(time, wave, release.schedule())

    def test_garbled_wave_fails(self):
        delays = np.array([50.0, 53.0, 56.0, 59.0]) * PS
        time, wave = pad_wave(delays, delays)
        wave[400] = np.nan
        with self.assertRaises(MeasureError):
            release.step_delays(time, wave, release.schedule())


class Gaps(unittest.TestCase):

    def test_in_order(self):
        steps, spread = release.gaps(np.array([50.0, 52.5, 56.0, 59.0]))
        np.testing.assert_allclose(steps, [2.5, 3.5, 3.0])
        self.assertAlmostEqual(spread, 9.0)

    def test_out_of_order(self):
        out = release.figures(known([50.0, 54.0, 53.0, 58.0], [50.0, 53.0, 56.0, 59.0]))
        self.assertAlmostEqual(printed(out, "min_gap_ps")[0], -1.0)
        self.assertEqual(len(printed(out, "gap_ps")), 12)
        self.assertAlmostEqual(printed(out, "spread_main_rise_ps")[0], 8.0)

    def test_wrong_count_fails(self):
        with self.assertRaises(MeasureError):
            release.gaps(np.array([50.0, 53.0, 56.0]))


class Worst(unittest.TestCase):

    def test_high_end(self):
        self.assertEqual(release.worst_spread([6.0, 12.0], 4, 12.5), 12.0)
        self.assertEqual(release.worst_spread([12.0, 6.0], 4, 12.5), 12.0)

    def test_low_end(self):
        self.assertEqual(release.worst_spread([4.5, 9.0], 4, 12.5), 4.5)
        self.assertEqual(release.worst_spread([9.0, 4.5], 4, 12.5), 4.5)

    def test_outside(self):
        self.assertEqual(release.worst_spread([3.0, 13.0], 4, 12.5), 3.0)
        self.assertEqual(release.worst_spread([13.0, 3.0], 4, 12.5), 3.0)

    def test_worst_of_taps_and_directions(self):
        for worst in (("main", "rise"), ("post", "fall")):
            results = known([50.0, 53.0, 56.0, 59.0], [50.0, 53.0, 56.0, 59.0])
            results[worst] = np.array([50.0, 54.0, 58.0, 63.0]) * PS
            out = release.figures(results)
            self.assertAlmostEqual(printed(out, "spread_ps")[0], 13.0)
            self.assertAlmostEqual(printed(out, "min_gap_ps")[0], 3.0)


class Outputs(unittest.TestCase):

    class Runner:
        def __init__(self, folder, text):
            self.folder, self.text = Path(folder), text

        def run(self, name, deck):
            if self.text is not None:
                (self.folder / "pad.txt").write_text(self.text)
            return self.folder

    def tap(self, text):
        with tempfile.TemporaryDirectory() as folder:
            runner = self.Runner(folder, text)
            return release.measure_tap(runner, PATHS, "main", 0, (0, 1, 2, 3), 35, 39)

    def test_missing_output_fails(self):
        with self.assertRaisesRegex(MeasureError, "no output"):
            self.tap(None)

    def test_garbled_output_fails(self):
        with self.assertRaisesRegex(MeasureError, "not numeric"):
            self.tap((CASES / "release_garbled.txt").read_text())

    def test_short_output_fails(self):
        with self.assertRaisesRegex(MeasureError, "outside the run"):
            self.tap((CASES / "release_short.txt").read_text())

    def test_good_output(self):
        delays = np.array([50.0, 53.0, 56.0, 59.0]) * PS
        time, wave = pad_wave(delays, delays, step=1e-12)
        text = "".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, wave))
        found = self.tap(text)
        np.testing.assert_allclose(found["rise"] / PS, [50, 53, 56, 59], atol=0.05)


class Deck(unittest.TestCase):

    def sources(self, tap):
        text = release.deck(PATHS, tap, 0, (0, 1, 2, 3), 35, 39)
        return {match.group(1): match.group(2)
                for match in re.finditer(r"^V(\w+) src\w+ 0 (.*)$", text, re.M)}

    def test_only_the_tap_steps(self):
        for tap, other in (("main", "post"), ("post", "main")):
            sources = self.sources(tap)
            for side in "pn":
                for group in range(release.GROUPS):
                    self.assertTrue(sources[f"{tap}{side}{group}"].startswith("PWL"))
                    self.assertFalse(sources[f"{other}{side}{group}"].startswith("PWL"))

    def test_one_group_moves_at_a_time(self):
        starts = release.schedule()
        for group in range(release.GROUPS):
            times = [float(value) for value in
                     re.findall(r"([0-9.]+e[-+]\d+) ", self.sources("main")[f"mainp{group}"])]
            times = [time for time in times if time > 0]
            self.assertAlmostEqual(min(times), starts[2 * group], delta=0.01 * PS)
            self.assertLess(max(times), starts[2 * group + 1] + release.HOLD / 2)


if __name__ == "__main__":
    unittest.main()
