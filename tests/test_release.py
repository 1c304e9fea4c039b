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


def pad_wave(rise_delays, fall_delays, step=0.25e-12, low=LOW, high=HIGH, pad="padp"):
    """Pad wave whose step k is centred its delay after source step k. Pad p
    rises on the even steps and pad n falls on them, from its mirrored level."""
    starts = release.schedule()
    stop = starts[-1] + release.HOLD
    time = np.arange(0.0, stop, step)
    polarity = 1 if pad == "padp" else -1
    wave = np.full_like(time, polarity * low)
    first, second = (rise_delays, fall_delays) if pad == "padp" else (fall_delays, rise_delays)
    for group in range(release.GROUPS):
        for index, delay, sign in ((2 * group, first[group], 1),
                                   (2 * group + 1, second[group], -1)):
            centre = starts[index] + release.DATA_EDGE / 2 + delay
            ramp = np.clip((time - centre) / EDGE + 0.5, 0.0, 1.0)
            wave += polarity * sign * (high - low) * ramp
    return time, wave


def known(rise, fall, padn=None):
    """Delays keyed by (pad, tap, direction); pad n copies pad p unless given."""
    results = {}
    for pad, (up, down) in (("padp", (rise, fall)), ("padn", padn or (rise, fall))):
        for tap in ("main", "post"):
            results[(pad, tap, "rise")] = np.array(up) * PS
            results[(pad, tap, "fall")] = np.array(down) * PS
    return results


def printed(out, name):
    return [value for key, value in out if key == name]


class Crossings(unittest.TestCase):

    def test_known_delays(self):
        rise, fall = [50.0, 53.0, 56.5, 59.0], [48.0, 51.5, 54.0, 57.5]
        delays = release.step_delays(*pad_wave(np.array(rise) * PS, np.array(fall) * PS),
                                     release.schedule())
        np.testing.assert_allclose(delays["rise"] / PS, rise, atol=0.02)
        np.testing.assert_allclose(delays["fall"] / PS, fall, atol=0.02)

    def test_known_delays_pad_n(self):
        rise, fall = [47.0, 50.5, 53.0, 57.0], [52.0, 55.0, 59.5, 62.0]
        time, wave = pad_wave(np.array(rise) * PS, np.array(fall) * PS, pad="padn")
        delays = release.step_delays(time, wave, release.schedule(), "padn")
        np.testing.assert_allclose(delays["rise"] / PS, rise, atol=0.02)
        np.testing.assert_allclose(delays["fall"] / PS, fall, atol=0.02)

    def test_pad_n_read_as_pad_p_fails(self):
        delays = np.array([50.0, 53.0, 56.0, 59.0]) * PS
        time, wave = pad_wave(delays, delays, pad="padn")
        with self.assertRaisesRegex(MeasureError, "padp does not rise"):
            release.step_delays(time, wave, release.schedule(), "padp")
        with self.assertRaisesRegex(MeasureError, "no pad named"):
            release.step_delays(time, wave, release.schedule(), "pad")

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
        with self.assertRaisesRegex(MeasureError, "padp moves"):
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
        self.assertEqual(len(printed(out, "gap_ps")), 24)
        self.assertAlmostEqual(printed(out, "spread_padp_main_rise_ps")[0], 8.0)
        self.assertAlmostEqual(printed(out, "spread_padn_main_rise_ps")[0], 8.0)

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
        for worst in (("padp", "main", "rise"), ("padp", "post", "fall"),
                      ("padn", "main", "fall"), ("padn", "post", "rise")):
            results = known([50.0, 53.0, 56.0, 59.0], [50.0, 53.0, 56.0, 59.0])
            results[worst] = np.array([50.0, 54.0, 58.0, 63.0]) * PS
            out = release.figures(results)
            self.assertAlmostEqual(printed(out, "spread_ps")[0], 13.0)
            self.assertAlmostEqual(printed(out, "min_gap_ps")[0], 3.0)
            self.assertAlmostEqual(printed(out, f"spread_{worst[0]}_ps")[0], 13.0)


class Pads(unittest.TestCase):
    """Each pad judged alone, the headline figures the worse pad."""

    WIDE = ([50.0, 54.5, 59.0, 63.5], [50.0, 54.5, 59.0, 63.5])     # 13.5 ps, gaps 4.5
    NARROW = ([50.0, 51.5, 53.0, 54.5], [50.0, 51.5, 53.0, 54.5])   # 4.5 ps, gaps 1.5

    def both_orders(self):
        yield "padp", known(*self.WIDE, padn=self.NARROW)
        yield "padn", known(*self.NARROW, padn=self.WIDE)

    def test_known_answer_each_pad(self):
        for wide, results in self.both_orders():
            narrow = "padn" if wide == "padp" else "padp"
            out = release.figures(results)
            self.assertAlmostEqual(printed(out, f"spread_{wide}_ps")[0], 13.5)
            self.assertAlmostEqual(printed(out, f"spread_{narrow}_ps")[0], 4.5)
            self.assertAlmostEqual(printed(out, f"min_gap_{wide}_ps")[0], 4.5)
            self.assertAlmostEqual(printed(out, f"min_gap_{narrow}_ps")[0], 1.5)

    def test_worse_pad_wins_either_order(self):
        for _, results in self.both_orders():
            out = release.figures(results)
            self.assertAlmostEqual(printed(out, "spread_ps")[0], 13.5)
            self.assertAlmostEqual(printed(out, "min_gap_ps")[0], 1.5)
            gap_list = printed(out, "gap_ps")
            self.assertEqual(len(gap_list), 24)
            self.assertEqual(sorted(set(np.round(gap_list, 6))), [1.5, 4.5])

    def test_not_the_average(self):
        # The old differential figure would sit near 9 ps, between the pads.
        out = release.figures(known(*self.WIDE, padn=self.NARROW))
        self.assertNotAlmostEqual(printed(out, "spread_ps")[0], 9.0, delta=1.0)

    def test_offset_move_either_order(self):
        late = ([50.0, 53.0, 56.0, 59.0], [50.0, 53.0, 56.0, 59.0])
        early = ([50.0, 52.0, 54.0, 56.0], [50.0, 52.0, 54.0, 56.0])
        out = release.figures(known(*late, padn=early))
        self.assertAlmostEqual(printed(out, "offset_move_ps")[0], 3.0)
        out = release.figures(known(*early, padn=late))
        self.assertAlmostEqual(printed(out, "offset_move_ps")[0], 3.0)
        out = release.figures(known(*late))
        self.assertAlmostEqual(printed(out, "offset_move_ps")[0], 0.0)

    def test_missing_pad_fails(self):
        results = known(*self.WIDE)
        del results[("padn", "post", "fall")]
        with self.assertRaises(KeyError):
            release.figures(results)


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

    def text(self, step=1e-12):
        rise = np.array([50.0, 53.0, 56.0, 59.0]) * PS
        fall = np.array([48.0, 51.0, 54.5, 57.0]) * PS
        time, padp = pad_wave(rise, fall, step=step)
        _, padn = pad_wave(rise + 2 * PS, fall - 1 * PS, step=step, pad="padn")
        return "".join(f" {t:.9e} {p:.9e} {n:.9e}\n" for t, p, n in zip(time, padp, padn))

    def test_good_output(self):
        found = self.tap(self.text())
        np.testing.assert_allclose(found["padp"]["rise"] / PS, [50, 53, 56, 59], atol=0.05)
        np.testing.assert_allclose(found["padp"]["fall"] / PS, [48, 51, 54.5, 57], atol=0.05)
        np.testing.assert_allclose(found["padn"]["rise"] / PS, [52, 55, 58, 61], atol=0.05)
        np.testing.assert_allclose(found["padn"]["fall"] / PS, [47, 50, 53.5, 56], atol=0.05)

    def test_one_pad_only_fails(self):
        text = "".join(" ".join(line.split()[:2]) + "\n" for line in self.text().splitlines())
        with self.assertRaisesRegex(MeasureError, "2 columns, expected 3"):
            self.tap(text)

    def test_pads_swapped_fails(self):
        lines = [line.split() for line in self.text().splitlines()]
        text = "".join(f"{t} {n} {p}\n" for t, p, n in lines)
        with self.assertRaisesRegex(MeasureError, "does not"):
            self.tap(text)


VDD = 0.7


def gate_wave(bits, delays, inverted, step=0.5e-12, edge=10e-12):
    """Gate wave that crosses vdd/2 each delay after the data transition it answers."""
    times, rising = release.transitions(bits)
    stop = release.START + len(bits) * release.UI + release.PRBS_TAIL
    time = np.arange(0.0, stop, step)
    start_high = (bits[0] == 1) != inverted
    wave = np.full_like(time, VDD if start_high else 0.0)
    for at, up, delay in zip(times, rising, np.broadcast_to(delays, times.shape)):
        centre = at + release.DATA_EDGE / 2 + delay
        sign = 1 if up != inverted else -1
        wave += sign * VDD * np.clip((time - centre) / edge + 0.5, 0.0, 1.0)
    return time, wave


class AtOnce(unittest.TestCase):

    def test_transitions(self):
        times, rising = release.transitions([0, 1, 1, 0, 1])
        np.testing.assert_allclose((times - release.START) / release.UI, [1, 3, 4])
        self.assertEqual(list(rising), [True, False, True])

    def test_known_gate_delay_longer_than_a_bit(self):
        bits = release.prbs_bits()
        times, rising = release.transitions(bits)
        for inverted in (True, False):
            time, wave = gate_wave(bits, 71.5 * PS, inverted)
            found = release.gate_delays(time, wave, VDD / 2, times, rising, inverted, "gate")
            self.assertEqual(len(found), 64)
            np.testing.assert_allclose(found / PS, 71.5, atol=0.02)

    def test_wrong_polarity_fails(self):
        bits = release.prbs_bits()
        times, rising = release.transitions(bits)
        time, wave = gate_wave(bits, 60 * PS, True)
        with self.assertRaisesRegex(MeasureError, "wrong way"):
            release.gate_delays(time, wave, VDD / 2, times, rising, False, "gate")

    def test_missing_crossing_fails(self):
        bits = release.prbs_bits()
        times, rising = release.transitions(bits)
        time, wave = gate_wave(bits, 60 * PS, True)
        with self.assertRaisesRegex(MeasureError, "crosses 64 times for 63"):
            release.gate_delays(time, wave, VDD / 2, times[:-1], rising[:-1], True, "gate")
        time, wave = gate_wave(bits, 60 * PS, True)
        wave[time > times[-1]] = wave[np.flatnonzero(time > times[-1])[0]]
        with self.assertRaisesRegex(MeasureError, "crosses 63 times"):
            release.gate_delays(time, wave, VDD / 2, times, rising, True, "gate")

    def test_garbled_gate_fails(self):
        bits = release.prbs_bits()
        times, rising = release.transitions(bits)
        time, wave = gate_wave(bits, 60 * PS, True)
        wave[1000] = np.nan
        with self.assertRaisesRegex(MeasureError, "not finite"):
            release.gate_delays(time, wave, VDD / 2, times, rising, True, "gate")

    def delays(self, gap_p, gap_n, count=6):
        rising = np.arange(count) % 2 == 0
        found = {}
        for pad, gap in (("padp", gap_p), ("padn", gap_n)):
            for group in range(release.GROUPS):
                found[(pad, group)] = np.full(count, 60.0 + gap * group) * PS
        return found, rising

    def test_known_spread_each_pad(self):
        out = release.at_once_figures(*self.delays(3.0, 2.0))
        self.assertAlmostEqual(printed(out, "all_spread_padp_ps")[0], 9.0)
        self.assertAlmostEqual(printed(out, "all_spread_padn_ps")[0], 6.0)
        self.assertAlmostEqual(printed(out, "all_min_gap_padn_ps")[0], 2.0)
        self.assertAlmostEqual(printed(out, "all_delay_padp_rise_g3_ps")[0], 69.0)
        self.assertEqual(printed(out, "all_transitions")[0], 6)

    def test_worse_pad_either_order(self):
        for gap_p, gap_n in ((4.5, 2.0), (2.0, 4.5)):
            out = release.at_once_figures(*self.delays(gap_p, gap_n))
            self.assertAlmostEqual(printed(out, "all_spread_ps")[0], 13.5)
            self.assertAlmostEqual(printed(out, "all_min_gap_ps")[0], 2.0)

    def test_pad_directions(self):
        found, rising = self.delays(3.0, 3.0)
        # only the transitions on which pad p rises are late on group 3
        found[("padp", 3)] = np.where(rising, 75.0, 69.0) * PS
        out = release.at_once_figures(found, rising)
        self.assertAlmostEqual(printed(out, "all_spread_padp_rise_max_ps")[0], 15.0)
        self.assertAlmostEqual(printed(out, "all_spread_padp_fall_max_ps")[0], 9.0)

    def test_one_direction_only_fails(self):
        found, rising = self.delays(3.0, 3.0)
        with self.assertRaisesRegex(MeasureError, "never moves"):
            release.at_once_figures(found, np.ones_like(rising))

    class Runner:
        """Writes each part's gate waves, or text in place of the part named."""

        def __init__(self, folder, texts):
            self.folder, self.texts = Path(folder), texts

        def run(self, name, deck):
            part = int(name[len("release_at_once"):])
            place = self.folder / name
            place.mkdir()
            text = self.texts[part]
            if text is not None:
                (place / "gates.txt").write_text(text)
            return place

    def measured(self, texts):
        with tempfile.TemporaryDirectory() as folder:
            runner = self.Runner(folder, texts)
            return release.measure_at_once(runner, PATHS, (0, 1, 2, 3), 35, 39, VDD)

    def gates_text(self, part, cut=None):
        first, stop = release.PRBS_PARTS[part]
        bits = release.prbs_bits()[first:stop]
        columns = []
        for inverted in (True, False):
            for group in range(release.GROUPS):
                time, wave = gate_wave(bits, (60 + 3 * group + (0 if inverted else 1)) * PS,
                                       inverted, step=1e-12)
                columns.append(wave)
        rows = np.column_stack([time] + columns)[:cut]
        return "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)

    def good(self):
        return [self.gates_text(part) for part in range(len(release.PRBS_PARTS))]

    def test_good_output(self):
        found, rising = self.measured(self.good())
        times, every = release.transitions(release.prbs_bits())
        self.assertEqual(len(rising), 64)
        np.testing.assert_array_equal(rising, every)
        np.testing.assert_allclose(found[("padp", 2)] / PS, 66.0, atol=0.05)
        np.testing.assert_allclose(found[("padn", 3)] / PS, 70.0, atol=0.05)

    def test_missing_output_fails(self):
        for part in range(len(release.PRBS_PARTS)):
            texts = self.good()
            texts[part] = None
            with self.assertRaisesRegex(MeasureError, "no output"):
                self.measured(texts)

    def test_short_output_fails(self):
        texts = self.good()
        texts[1] = self.gates_text(1, cut=4000)
        with self.assertRaisesRegex(MeasureError, "stops at"):
            self.measured(texts)

    def test_garbled_output_fails(self):
        texts = self.good()
        texts[0] = texts[0].replace("e-10", "e#10", 1)
        with self.assertRaisesRegex(MeasureError, "not numeric"):
            self.measured(texts)

    def test_parts_with_a_gap_fail(self):
        for parts in (((0, 64), (64, 128)), ((0, 64), (56, 120))):
            with self.subTest(parts=parts):
                saved, release.PRBS_PARTS = release.PRBS_PARTS, parts
                try:
                    with self.assertRaisesRegex(MeasureError, "lead-in|end at bit"):
                        self.measured([self.gates_text(0), self.gates_text(1)])
                finally:
                    release.PRBS_PARTS = saved

    def test_deck(self):
        bits = release.prbs_bits()
        text = release.deck_at_once(PATHS, (0, 1, 2, 3), 35, 39, bits)
        for side in "pn":
            for group in range(release.GROUPS):
                self.assertRegex(text, rf"(?m)^Vmain{side}{group} \S+ 0 PWL")
                self.assertRegex(text, rf"(?m)^Vpost{side}{group} \S+ 0 [0{{]")
        self.assertIn("v(xdrv.xsidep.g0main_gate)", text)
        self.assertIn("v(xdrv.xsiden.g3main_gate)", text)
        # side n carries the complement
        p_source = re.search(r"(?m)^Vmainp0 \S+ 0 (.*)$", text).group(1)
        n_source = re.search(r"(?m)^Vmainn0 \S+ 0 (.*)$", text).group(1)
        self.assertEqual(p_source.replace("{vdd}", "X").replace(" 0", " {vdd}")
                         .replace("X", "0"), n_source)


class Options(unittest.TestCase):

    def test_forms(self):
        self.assertEqual(release.options([]), ((0, 1, 2, 3), False, []))
        self.assertEqual(release.options(["--all-at-once", "--corner", "tt", "x"]),
                         ((0, 1, 2, 3), True, ["--corner", "tt", "x"]))
        self.assertEqual(release.options(["--corner", "tt", "x", "--codes", "1,1,1,1"]),
                         ((1, 1, 1, 1), False, ["--corner", "tt", "x"]))

    def test_bad_codes_fail(self):
        for words in (["--codes"], ["--codes", "0,1,2"], ["--codes", "0,1,2,4"],
                      ["--codes", "a,b,c,d"]):
            with self.assertRaises(SystemExit):
                release.options(words)

    def test_at_once_never_under_signoff(self):
        with self.assertRaises(SystemExit) as caught:
            release.main(["--all-at-once"])
        self.assertIn("usage", str(caught.exception.code))


DRIVER_SP = Path(__file__).resolve().parent.parent / "spice" / "driver.sp"


class DriverByGroup(unittest.TestCase):

    def copy(self, folder, old=None, new=None):
        text = DRIVER_SP.read_text()
        if old is not None:
            self.assertEqual(text.count(old), 1)
            text = text.replace(old, new)
        path = Path(folder) / "driver.sp"
        path.write_text(text)
        return path

    def sides(self, lines):
        return {line.split()[0]: line.split() for line in lines if line.startswith("Xside")}

    def test_data_pins_split_by_group(self):
        lines = release.driver_by_group()
        self.assertTrue(lines[0].startswith(".subckt driver_groups dm_g0 dm_g1 dm_g2 dm_g3 dmb_g0"))
        self.assertEqual(lines[-1], ".ends driver_groups")
        sides = self.sides(lines)
        self.assertEqual(sides["XsideP"][1:9], ["dm_g0", "dm_g1", "dm_g2", "dm_g3",
                                                "dpb_g0", "dpb_g1", "dpb_g2", "dpb_g3"])
        self.assertEqual(sides["XsideN"][1:9], ["dmb_g0", "dmb_g1", "dmb_g2", "dmb_g3",
                                                "dp_g0", "dp_g1", "dp_g2", "dp_g3"])
        self.assertEqual(sides["XsideP"][-4:], ["padp", "vddd", "vss", "drv_side"])
        self.assertEqual(sides["XsideN"][-4:], ["padn", "vddd", "vss", "drv_side"])

    def test_other_nets_as_driver_sp_wires_them(self):
        # A slip in driver.sp outside the data pins reaches the bench unchanged.
        pcodeb = "+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6\n"
        ncode = "+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6\n"
        text = DRIVER_SP.read_text()
        side_n = text[text.index("XsideN"):]
        with tempfile.TemporaryDirectory() as folder:
            path = self.copy(folder, side_n, side_n.replace(pcodeb + ncode, ncode + pcodeb))
            sides = self.sides(release.driver_by_group(path))
        self.assertEqual(sides["XsideP"][25:32], [f"pcodeb{bit}" for bit in range(7)])
        self.assertEqual(sides["XsideN"][25:32], [f"ncode{bit}" for bit in range(7)])
        self.assertEqual(sides["XsideN"][32:39], [f"pcodeb{bit}" for bit in range(7)])

    def test_data_slip_carried_by_name(self):
        # fault_circuit_model's slip: pad p's post pins on dp instead of dpb.
        with tempfile.TemporaryDirectory() as folder:
            path = self.copy(folder, "XsideP  dm dm dm dm dpb dpb dpb dpb",
                             "XsideP  dm dm dm dm dp dp dp dp")
            sides = self.sides(release.driver_by_group(path))
        self.assertEqual(sides["XsideP"][5:9], ["dp_g0", "dp_g1", "dp_g2", "dp_g3"])

    def test_bad_driver_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for old, new, message in (
                    ("XsideP  dm dm dm dm", "XsideP  dm vss dm dm", "not a data port"),
                    (".subckt driver dm dmb", ".subckt driver dmb dm", "does not start"),
                    (".ends driver", "", "no .ends"),
                    (".subckt driver ", ".subckt drivers ", "0 .subckt driver"),
                    ("XsideN  dmb", "YsideN  dmb", "1 drv_side instances")):
                with self.subTest(message=message):
                    with self.assertRaisesRegex(MeasureError, message):
                        release.driver_by_group(self.copy(folder, old, new))
            with self.assertRaisesRegex(MeasureError, "cannot read"):
                release.driver_by_group(Path(folder) / "missing.sp")

    def test_instance_on_the_split_ports(self):
        lines = release.driver_instance(8, (0, 1, 2, 3))
        words = " ".join(lines).replace("+ ", "").split()
        ports = release.driver_by_group()[0].split()[2:]
        self.assertEqual(len(words) - 2, len(ports))
        self.assertEqual(words[0], "Xdrv")
        self.assertEqual(words[-1], "driver_groups")
        self.assertEqual(words[1:17], ports[:16])
        self.assertEqual(words[17:25], ["vddd"] * 8)          # FFE code 8
        self.assertEqual(words[-9:-5], ["vddd"] * 4)          # every group active
        self.assertEqual(words[-5:-1], ["padp", "padn", "vddd", "0"])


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

    def test_both_pads_written(self):
        text = release.deck(PATHS, "main", 0, (0, 1, 2, 3), 35, 39)
        self.assertIn("wrdata pad.txt v(padp) v(padn)", text)
        self.assertNotIn("v(padp)-v(padn)", text)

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
