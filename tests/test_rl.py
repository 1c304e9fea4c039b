# ---------------------------------------------------------------------------
# test_rl.py : return loss, worst state and outputs of bench/rl.py
# ---------------------------------------------------------------------------
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import rl  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.array([10e6, 1e9, 4e9, 8e9])


def sides(z_p, z_n):
    """Admittance matrices of two pads to ground with no coupling."""
    y = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 1, 1] = 1 / z_p, 1 / z_n
    return y


def parallel_rc(resistance, capacitance):
    return resistance / (1 + 2j * np.pi * FREQUENCY * resistance * capacitance)


def closed_form_db(resistance, capacitance, reference=50.0):
    """Return loss of R parallel C against a single-ended reference."""
    z = parallel_rc(resistance, capacitance)
    return -20 * np.log10(np.abs((z - reference) / (z + reference)))


def with_load(y, load=rl.LOAD):
    """Impedance matrices as the bench measures them, DC load in place."""
    y = y + np.array([[1, -1], [-1, 1]]) / load
    return np.linalg.inv(y)


# ---------------------------------------------------------------------------
# Return loss from known impedances
# ---------------------------------------------------------------------------

class ReturnLossTest(unittest.TestCase):

    def loss(self, y):
        return rl.return_loss_db(rl.sdd11(y))

    def test_matched_resistors(self):
        loss = self.loss(sides(np.full(4, 50.0), np.full(4, 50.0)))
        self.assertTrue(np.all(loss > 100))

    def test_parallel_rc_closed_form(self):
        z = parallel_rc(50.0, 250e-15)
        expected = closed_form_db(50.0, 250e-15)
        np.testing.assert_allclose(self.loss(sides(z, z)), expected, atol=0.1)
        # by hand at 8 GHz: wRC = 0.628, |gamma| = wRC / sqrt(4 + wRC^2) = 0.300
        self.assertAlmostEqual(expected[-1], 10.47, delta=0.01)

    def test_mismatched_rc_closed_form(self):
        z = parallel_rc(60.0, 200e-15)
        np.testing.assert_allclose(self.loss(sides(z, z)), closed_form_db(60.0, 200e-15),
                                   atol=0.1)

    def test_reference_is_differential(self):
        # 100 ohm a side is a 2:1 mismatch to 50 ohm: 9.54 dB
        y = sides(np.full(4, 100.0), np.full(4, 100.0))
        np.testing.assert_allclose(self.loss(y), 20 * np.log10(3), atol=0.01)
        self.assertTrue(np.all(rl.return_loss_db(rl.sdd11(y, reference=200.0)) > 100))

    def test_unequal_sides_average(self):
        # uncoupled sides: Sdd11 is the mean of the two reflections
        y = sides(np.full(4, 40.0), np.full(4, 60.0))
        expected = -20 * np.log10(abs((-10 / 90 + 10 / 110) / 2))
        np.testing.assert_allclose(self.loss(y), expected, atol=0.01)

    def test_load_taken_off(self):
        z = parallel_rc(50.0, 250e-15)
        measured = with_load(sides(z, z))
        loss = rl.return_loss_db(rl.sdd11(rl.admittance(measured)))
        np.testing.assert_allclose(loss, closed_form_db(50.0, 250e-15), atol=0.1)
        left_in = rl.return_loss_db(rl.sdd11(rl.admittance(measured, load=0)))
        self.assertLess(left_in[0], 10)

    def test_bad_matrix_fails(self):
        with self.assertRaises(MeasureError):
            rl.admittance(np.ones((4, 3, 3)))
        bad = with_load(sides(np.full(4, 50.0), np.full(4, 50.0)))
        bad[2, 0, 0] = np.nan
        with self.assertRaises(MeasureError):
            rl.admittance(bad)


# ---------------------------------------------------------------------------
# Worst state
# ---------------------------------------------------------------------------

class WorstTest(unittest.TestCase):

    def test_both_orders(self):
        good = (FREQUENCY, np.array([20.0, 15.0, 12.0, 10.0]))
        bad = (FREQUENCY, np.array([18.0, 14.0, 8.5, 9.0]))
        for order in ((("a", good), ("b", bad)), (("b", bad), ("a", good))):
            state, loss, frequency = rl.worst(dict(order))
            self.assertEqual(state, "b")
            self.assertEqual(loss, 8.5)
            self.assertEqual(frequency, 4e9)

    def test_no_state_fails(self):
        with self.assertRaises(MeasureError):
            rl.worst({})


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

class OutputTest(unittest.TestCase):

    def test_known_case(self):
        frequency, z = rl.impedance_matrix(CASES / "rl_ac_p.txt", CASES / "rl_ac_n.txt")
        self.assertEqual(frequency[-1], 8e9)
        loss = rl.return_loss_db(rl.sdd11(rl.admittance(z)))
        resistance, capacitance = 50.0, 250e-15
        z_side = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
        expected = -20 * np.log10(np.abs((z_side - 50) / (z_side + 50)))
        np.testing.assert_allclose(loss, expected, atol=0.01)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            rl.impedance_matrix(CASES / "rl_ac_p.txt", CASES / "rl_no_such_file.txt")

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            rl.read_ac(CASES / "rl_ac_garbled.txt")

    def test_short_sweep_fails(self):
        with self.assertRaises(MeasureError):
            rl.read_ac(CASES / "rl_ac_short.txt")

    def test_operating_point(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "op.txt"
            path.write_text(" 7.0e-01  4.6e-01  2.3e-01  6.99e-01 \n")
            self.assertEqual(rl.read_operating_point(path, 0.7), (0.46, 0.23, 0.699))
            path.write_text(" 7.0e-01  -91.0  2.3e-01  6.99e-01 \n")
            with self.assertRaises(MeasureError):
                rl.read_operating_point(path, 0.7)


# ---------------------------------------------------------------------------
# Codes and node estimates
# ---------------------------------------------------------------------------

class CodesTest(unittest.TestCase):

    def package(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "pkg.sv"
        path.write_text(text)
        return path

    def test_release_codes(self):
        path = self.package("localparam logic [7:0] RELEASE_RESET = 8'hE4;  // 0 to 3\n")
        self.assertEqual(rl.release_codes(path), (0, 1, 2, 3))
        path = self.package("localparam logic [7:0] RELEASE_RESET = 8'b00_01_10_11;\n")
        self.assertEqual(rl.release_codes(path), (3, 2, 1, 0))

    def test_missing_release_codes_fail(self):
        with self.assertRaises(MeasureError):
            rl.release_codes(self.package("localparam logic [7:0] OTHER = 8'hE4;\n"))
        with self.assertRaises(MeasureError):
            rl.release_codes(Path(os.devnull) / "none.sv")

    def test_data_levels(self):
        self.assertEqual(rl.data_levels("trans", "high"), {"dm": 1, "dmb": 0, "dp": 0, "dpb": 1})
        self.assertEqual(rl.data_levels("steady", "low"), {"dm": 0, "dmb": 1, "dp": 0, "dpb": 1})

    def test_nodesets_follow_the_data(self):
        levels = rl.data_levels("trans", "high")
        lines = rl.nodesets(levels, 8, 40, 40, 0.7)
        padp = float(lines[0].split()[1].split("=")[1])
        padn = float(lines[0].split()[2].split("=")[1])
        self.assertAlmostEqual(padp, 0.525, delta=0.01)
        self.assertAlmostEqual(padn, 0.175, delta=0.01)
        steady = rl.nodesets(rl.data_levels("steady", "high"), 8, 40, 40, 0.7)[0]
        self.assertLess(float(steady.split()[1].split("=")[1]), padp - 0.05)

    def test_nodesets_name_the_driver_instance(self):
        # Every bench instantiates the driver as Xdrv, so a node of a side
        # outside it would be a node that no deck holds.
        text = "\n".join(rl.nodesets(rl.data_levels("trans", "high"), 0, 40, 40, 0.7))
        nodes = re.findall(r"v\(([^)]+)\)=", text)
        inside = [node for node in nodes if node.startswith("xdrv.xside")]
        self.assertEqual(sorted(set(nodes) - set(inside)), ["padn", "padp"])
        self.assertIn("xdrv.xsiden.xg3main_leg.ns0", inside)
        paths = {"header": "header.spice", "netlist": "netlist.spice"}
        deck = rl.deck(paths, 0.7, 40, 40, (0, 1, 2, 3), 0, "trans", "high")
        self.assertIn("/spice/driver.sp", deck)
        self.assertEqual(len(re.findall(r"^Xdrv dm dmb dp dpb ", deck, re.MULTILINE)), 1)
        self.assertIsNone(re.search(r"\bdrv_side\s*$", deck, re.MULTILINE))

    def test_release_loads_start_at_their_rails(self):
        # The PMOS release loads' channel nodes start at vddd and the NMOS ones at
        # vss; without them the operating points fell into gmin stepping.
        text = "\n".join(rl.nodesets(rl.data_levels("trans", "high"), 8, 40, 40, 0.7))
        predrvs = len(re.findall(r"_drv\.x1\)", text))
        self.assertEqual(predrvs, 24)
        for node, level in (("c0", 0.0), ("c1", 0.0), ("d0", 0.7), ("d1", 0.7)):
            found = re.findall(rf"_drv\.{node}\)=([-0-9.e]+)", text)
            self.assertEqual(len(found), predrvs)
            self.assertTrue(all(float(value) == level for value in found))
        self.assertNotIn("rel0b", text)

    def test_release_complements_follow_the_codes(self):
        for codes in ((0, 1, 2, 3), (3, 2, 1, 0)):
            text = "\n".join(rl.nodesets(rl.data_levels("trans", "high"), 8, 40, 40, 0.7, codes))
            for group, code in enumerate(codes):
                for bit in range(2):
                    found = re.findall(rf"xg{group}\w+_drv\.rel{bit}b\)=([-0-9.e]+)", text)
                    self.assertEqual(len(found), 6)      # three pre-drivers a side
                    expected = 0.0 if code >> bit & 1 else 0.7
                    self.assertTrue(all(float(value) == expected for value in found))

    def test_release_code_of_a_stray_net_fails(self):
        words = ["Xg0main_drv", "g0main_in", "rel_a", "g0rel1", "g0main_gate"]
        with self.assertRaisesRegex(MeasureError, "not a group's release net"):
            measure.release_code(words, (0, 1, 2, 3))
        self.assertIsNone(measure.release_code(words, None))
        words[2] = "g3rel0"
        self.assertEqual(measure.release_code(words, (0, 1, 2, 3)), 3)


if __name__ == "__main__":
    unittest.main()
