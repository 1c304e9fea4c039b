# ---------------------------------------------------------------------------
# test_fins.py : whole fins, the checker, and the phases' gate loads
# ---------------------------------------------------------------------------
import unittest
from pathlib import Path

from tools import fincheck, gateload

CASES = Path(__file__).parent / "cases"


class FinCheck(unittest.TestCase):

    def test_blocks_have_whole_fins(self):
        paths = sorted(str(p) for p in Path("spice").glob("*.sp"))
        self.assertTrue(paths, "no blocks in spice/")
        self.assertEqual(fincheck.check(paths), [])

    def test_good_case_passes(self):
        self.assertEqual(fincheck.check([CASES / "fins_good.sp"]), [])

    def test_fraction_caught(self):
        found = fincheck.check([CASES / "fins_fraction.sp"])
        self.assertEqual(len(found), 1)
        self.assertIn("nfin=2.5", found[0])

    def test_fractional_default_caught(self):
        found = fincheck.check([CASES / "fins_default.sp"])
        self.assertEqual(len(found), 1)
        self.assertIn("default 1.5", found[0])

    def test_fraction_passed_to_instance_caught(self):
        found = fincheck.check([CASES / "fins_passed.sp"])
        self.assertEqual(len(found), 1)
        self.assertIn("size=0.5", found[0])

    def test_missing_expression_and_zero_caught(self):
        found = fincheck.check([CASES / "fins_missing.sp"])
        self.assertEqual(len(found), 3)
        text = "\n".join(found)
        self.assertIn("no nfin", text)
        self.assertIn("expression", text)
        self.assertIn("m=0", text)

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            fincheck.check([CASES / "no_such_file.sp"])


class GateLoad(unittest.TestCase):

    def test_phases_carry_equal_loads(self):
        nets = [f"ph{k}" for k in range(4)] + [f"phb{k}" for k in range(4)]
        found = gateload.loads("gert_tx", nets)
        self.assertEqual(set(found.values()), {(28, 30)}, found)

    def test_known_counts(self):
        found = gateload.loads("top", ["a", "b", "y1"], [CASES / "gateload_small.sp"])
        # a: 3 nmos and 2 pmos in X1, 2 nmos (1 fin, m=2) in X2; b the other way round
        self.assertEqual(found["a"], (5, 2))
        self.assertEqual(found["b"], (7, 2))
        self.assertEqual(found["y1"], (4, 0))

    def test_wrong_pin_count_fails(self):
        with self.assertRaises(gateload.LoadError):
            gateload.loads("broken", ["a"], [CASES / "gateload_small.sp"])

    def test_unknown_net_and_block_fail(self):
        with self.assertRaises(gateload.LoadError):
            gateload.loads("top", ["nowhere"], [CASES / "gateload_small.sp"])
        with self.assertRaises(gateload.LoadError):
            gateload.loads("absent", ["a"], [CASES / "gateload_small.sp"])


if __name__ == "__main__":
    unittest.main()
