# ---------------------------------------------------------------------------
# test_mismatch.py : threshold offsets written by bench/mismatch.py
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")
sys.path.insert(0, BENCH)
import corner    # noqa: E402
import mismatch  # noqa: E402
from mismatch import MismatchError  # noqa: E402

CELL = """.subckt cell d g vss
Nn1   d g vss vss nmos_rvt l=21n nfin=4       $ four fins
Np1   d g vss vss pmos_rvt l=21n nfin={size}
R1    d vss 1k
.ends cell
"""

COPIES = 160


def offsets(seed, cell_fins, size, header_seed=False):
    """delvtrand of every copy of one FinFET, read back from ngspice. With
    header_seed the corner header carries a seed of its own, as signoff's does."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(corner.spiceinit())
        cell = (".subckt cell d g vss size=1\n"
                f"Nn1 d g vss vss nmos_rvt l=21n nfin={cell_fins}\n"
                ".ends cell\n")
        header = corner.header("tt") + (".option seed=1\n" if header_seed else "")
        lines = ["offsets", mismatch.seed_line(seed), header,
                 mismatch.apply(cell), "V1 d 0 0.35", "V2 g 0 0.35"]
        lines += [f"X{k} d g 0 cell size={size}" for k in range(COPIES)]
        lines += [".control", "op"]
        lines += [f"echo off{k} = $&@n.x{k}.nn1[delvtrand]" for k in range(COPIES)]
        lines += [".endc", ".end"]
        (folder / "deck.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        values = [float(v) for v in re.findall(r"^off\d+ = (\S+)", result.stdout, re.M)]
        if len(values) != COPIES:
            raise AssertionError(f"read {len(values)} offsets of {COPIES}: {result.stdout[-400:]}")
        return np.array(values)


class Rewrite(unittest.TestCase):

    def test_every_finfet_gets_its_own_sigma(self):
        text = mismatch.apply(CELL)
        self.assertIn("nfin=4 delvtrand={agauss(0, 0.031/sqrt(4), 1)} $ four fins", text)
        self.assertIn("nfin={size} delvtrand={agauss(0, 0.031/sqrt(size), 1)}", text)
        self.assertIn("R1    d vss 1k", text)
        self.assertEqual(text.count("delvtrand"), 2)

    def test_missing_nfin_fails(self):
        with self.assertRaises(MismatchError):
            mismatch.apply("Nn1 d g 0 0 nmos_rvt l=21n\n")

    def test_continued_line_fails(self):
        with self.assertRaises(MismatchError):
            mismatch.apply("Nn1 d g 0 0 nmos_rvt l=21n\n+ nfin=2\n")

    def test_second_offset_fails(self):
        with self.assertRaises(MismatchError):
            mismatch.apply("Nn1 d g 0 0 nmos_rvt nfin=2 delvtrand=0.01\n")

    def test_no_device_fails(self):
        with self.assertRaises(MismatchError):
            mismatch.apply("R1 a b 1k\n")

    def test_seed_must_be_whole(self):
        self.assertEqual(mismatch.seed_line(7), ".option seed=7\n")
        for bad in (0, 2.5, -3):
            with self.assertRaises(MismatchError):
                mismatch.seed_line(bad)


class Draw(unittest.TestCase):

    def test_sigma_scales_with_fins(self):
        four = offsets(5, 4, 1)
        one = offsets(5, "{size}", 1)
        self.assertLess(abs(np.std(four) - 0.0155), 0.0155 * 0.25)
        self.assertLess(abs(np.std(one) - 0.031), 0.031 * 0.25)
        self.assertLess(abs(np.mean(four)), 0.005)

    def test_seed_repeats_and_differs(self):
        first = offsets(11, 4, 1)
        again = offsets(11, 4, 1)
        other = offsets(12, 4, 1)
        np.testing.assert_array_equal(first, again)
        self.assertGreater(np.max(np.abs(first - other)), 1e-3)
        self.assertGreater(len(set(np.round(first, 9))), COPIES - 2)

    def test_seed_line_wins_over_header_seed(self):
        first = offsets(21, 4, 1, header_seed=True)
        other = offsets(22, 4, 1, header_seed=True)
        self.assertGreater(np.max(np.abs(first - other)), 1e-3)


if __name__ == "__main__":
    unittest.main()
