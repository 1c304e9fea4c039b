# ---------------------------------------------------------------------------
# test_deemph.py : levels, de-emphasis and steps of bench/deemph.py
# ---------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import deemph  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7


def state_levels(trans, steady):
    """Pad differential of every state for the given transition and steady swing."""
    return {("trans", "high"): trans, ("trans", "low"): -trans,
            ("steady", "high"): steady, ("steady", "low"): -steady}


class PadRunner:
    """Stands in for measure.Runner and writes each state's pads from a table."""

    def __init__(self, folder, pads):
        self.folder = Path(folder)
        self.pads = pads
        self.names = []

    def run(self, name, text):
        self.names.append(name)
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / f"{name}.sp").write_text(text)
        padp, padn = self.pads[name]
        (place / "pads.txt").write_text(f" {VDD:.10e}  {padp:.10e}  {padn:.10e} \n")
        return place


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
# Swing from the static states
# ---------------------------------------------------------------------------

class SwingTest(unittest.TestCase):

    def test_known_swing(self):
        trans, steady = deemph.swing(state_levels(0.35, 0.175))
        self.assertAlmostEqual(trans, 0.35)
        self.assertAlmostEqual(steady, 0.175)

    def test_offset_cancels(self):
        levels = {state: value + 0.01 for state, value in state_levels(0.35, 0.175).items()}
        trans, steady = deemph.swing(levels)
        self.assertAlmostEqual(trans, 0.35)
        self.assertAlmostEqual(steady, 0.175)

    def test_levels_not_swapped(self):
        levels = state_levels(0.35, 0.175)
        levels[("trans", "high")], levels[("steady", "high")] = 0.175, 0.35
        levels[("trans", "low")], levels[("steady", "low")] = -0.175, -0.35
        trans, steady = deemph.swing(levels)
        self.assertAlmostEqual(trans, 0.175)
        self.assertAlmostEqual(steady, 0.35)

    def test_inverted_swing_fails(self):
        with self.assertRaises(MeasureError):
            deemph.swing(state_levels(-0.35, 0.175))

    def test_missing_state_fails(self):
        levels = state_levels(0.35, 0.175)
        del levels[("steady", "low")]
        with self.assertRaises(MeasureError):
            deemph.swing(levels)


# ---------------------------------------------------------------------------
# Operating point outputs
# ---------------------------------------------------------------------------

class OutputTest(unittest.TestCase):

    def test_known_case(self):
        high = deemph.read_pads(CASES / "deemph_pads_high.txt", VDD, "high")
        low = deemph.read_pads(CASES / "deemph_pads_low.txt", VDD, "low")
        self.assertAlmostEqual(high, 0.34956070447, places=9)
        self.assertAlmostEqual(low, -0.14951073121, places=9)

    def test_wrong_polarity_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_pads(CASES / "deemph_pads_high.txt", VDD, "low")
        with self.assertRaises(MeasureError):
            deemph.read_pads(CASES / "deemph_pads_low.txt", VDD, "high")

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_pads(CASES / "deemph_no_such_file.txt", VDD, "high")

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_pads(CASES / "deemph_pads_garbled.txt", VDD, "high")

    def test_short_row_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_pads(CASES / "deemph_pads_short.txt", VDD, "high")

    def test_second_row_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_pads(CASES / "deemph_pads_two_rows.txt", VDD, "high")

    def test_level_outside_rails_fails(self):
        with self.assertRaises(MeasureError):
            deemph.read_pads(CASES / "deemph_pads_high.txt", 0.3, "high")


# ---------------------------------------------------------------------------
# Decks and one code through a stand-in runner
# ---------------------------------------------------------------------------

class DeckTest(unittest.TestCase):

    def deck(self, code, level, polarity):
        paths = {"header": Path("header.spice"), "netlist": Path("netlist.spice")}
        return deemph.deck(paths, VDD, 52, 46, (0, 1, 2, 3), code, level, polarity)

    def sources(self, text):
        found = {}
        for line in text.splitlines():
            words = line.split()
            if len(words) == 4 and words[0] in ("Vdm", "Vdmb", "Vdp", "Vdpb"):
                found[words[1]] = words[3]
        return found

    def test_data_of_each_state(self):
        expected = {("trans", "high"): ("{vdd}", "0", "0", "{vdd}"),
                    ("trans", "low"): ("0", "{vdd}", "{vdd}", "0"),
                    ("steady", "high"): ("{vdd}", "0", "{vdd}", "0"),
                    ("steady", "low"): ("0", "{vdd}", "0", "{vdd}")}
        for (level, polarity), levels in expected.items():
            found = self.sources(self.deck(3, level, polarity))
            self.assertEqual(tuple(found[net] for net in ("dm", "dmb", "dp", "dpb")), levels,
                             f"{level} {polarity}")

    def test_operating_point_only(self):
        text = self.deck(8, "trans", "high")
        self.assertIn("\nop\n", text)
        self.assertNotIn("tran ", text)
        self.assertIn(".nodeset v(padp)=", text)

    def test_ffe_code_on_selects(self):
        text = self.deck(3, "steady", "low")
        driver = next(line for line in text.splitlines() if line.startswith("Xdrv"))
        words = driver.split()
        self.assertEqual(words[1:5], ["dm", "dmb", "dp", "dpb"])
        self.assertEqual(words[5:13], ["vddd"] * 3 + ["0"] * 5)
        self.assertEqual(words[13:21], ["0"] * 3 + ["vddd"] * 5)
        self.assertIn("/spice/driver.sp", text)
        self.assertIn(".nodeset v(xdrv.xsidep.", text)

    def test_code_from_states(self):
        pads = {deemph.state_name(2, "trans", "high"): (0.525, 0.175),
                deemph.state_name(2, "trans", "low"): (0.175, 0.525),
                deemph.state_name(2, "steady", "high"): (0.4375, 0.2625),
                deemph.state_name(2, "steady", "low"): (0.2625, 0.4375)}
        with tempfile.TemporaryDirectory() as folder:
            runner = PadRunner(folder, pads)
            trans, steady = deemph.measure_code(runner, {"header": Path("h"),
                                                         "netlist": Path("n")},
                                                VDD, (52, 46, (0, 1, 2, 3)), 2)
        self.assertEqual(sorted(runner.names), sorted(pads))
        self.assertAlmostEqual(trans, 0.35)
        self.assertAlmostEqual(steady, 0.175)
        self.assertAlmostEqual(float(deemph.deemphasis_db([trans], [steady])[0]), 6.0206,
                               places=3)

    def test_code_with_a_flipped_state_fails(self):
        pads = {deemph.state_name(2, level, polarity): (0.525, 0.175)
                for level, polarity in deemph.STATES}
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                deemph.measure_code(PadRunner(folder, pads), {"header": Path("h"),
                                                              "netlist": Path("n")},
                                    VDD, (52, 46, (0, 1, 2, 3)), 2)


if __name__ == "__main__":
    unittest.main()
