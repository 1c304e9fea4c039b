# ---------------------------------------------------------------------------
# test_fins.py : whole fins in every block, and the checker itself
# ---------------------------------------------------------------------------
import unittest
from pathlib import Path

from tools import fincheck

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


if __name__ == "__main__":
    unittest.main()
