# ---------------------------------------------------------------------------
# test_mux41_post.py : mux41 post script on known waveform files
# ---------------------------------------------------------------------------
import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mux41_post  # noqa: E402
import prbs        # noqa: E402

UI = mux41_post.UI
START = mux41_post.START
EDGE = 10e-12
STEP = 0.5e-12
VDD = 0.7
PREAMBLE = np.tile([0, 0, 0, 0, 1, 1, 1, 1], 5).astype(np.uint8)
BITS = np.concatenate([PREAMBLE, prbs.prbs7(127)])
FIRST_PRBS_UI = len(PREAMBLE)
EARLY_EDGE = 8


def edges(bits, offsets, delay):
    """Rail-to-rail NRZ, edge k centred at k UI + offsets[k] + delay."""
    times, values = [0.0], [float(bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = k * UI + offsets[k] + delay
            times += [centre - EDGE / 2, centre + EDGE / 2]
            values += [float(bits[k - 1]), float(bits[k])]
    times.append((len(bits) + 2) * UI)
    values.append(float(bits[-1]))
    return np.array(times), np.array(values)


def waveform_file(folder, name, jitter_pp, skew, early=0.0, supply=VDD):
    """dm with edges alternating +-jitter_pp/2 from the grid, dmb its
    complement delayed by skew; `early` moves one edge before START."""
    offsets = np.where(np.arange(len(BITS)) % 2 == 0, jitter_pp / 2, -jitter_pp / 2)
    offsets[:FIRST_PRBS_UI] = 0.0
    offsets[EARLY_EDGE] = early
    grid = np.arange(0.0, (len(BITS) + 2) * UI, STEP)
    dm = supply * np.interp(grid, *edges(BITS, offsets, 0.0))
    dmb = supply * (1 - np.interp(grid, *edges(BITS, offsets, skew)))
    path = Path(folder) / name
    with open(path, "w") as handle:
        handle.write(" ".join(mux41_post.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([grid, dm, dmb, np.full(len(grid), supply)]))
    return path


class KnownWaveforms(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.small = waveform_file(cls.folder.name, "small.txt", 2e-12, 3e-12)
        cls.large = waveform_file(cls.folder.name, "large.txt", 6e-12, 0.5e-12)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_known_figures(self):
        jitter, skew = mux41_post.figures(self.small)
        self.assertAlmostEqual(jitter, 2e-12, delta=0.05e-12)
        self.assertAlmostEqual(skew, 3e-12, delta=0.05e-12)

    def test_worst_in_both_orders(self):
        for order in ([self.small, self.large], [self.large, self.small]):
            with self.subTest(first=order[0].name):
                jitter, skew = mux41_post.worst(order)
                self.assertAlmostEqual(jitter, 6e-12, delta=0.05e-12)
                self.assertAlmostEqual(skew, 3e-12, delta=0.05e-12)

    def test_preamble_ignored(self):
        path = waveform_file(self.folder.name, "early.txt", 2e-12, 1e-12, early=20e-12)
        self.assertLess((EARLY_EDGE + 1) * UI, START)
        jitter, _ = mux41_post.figures(path)
        self.assertAlmostEqual(jitter, 2e-12, delta=0.05e-12)

    def test_level_from_supply(self):
        path = waveform_file(self.folder.name, "low.txt", 4e-12, 2e-12, supply=0.5)
        jitter, skew = mux41_post.figures(path)
        self.assertAlmostEqual(jitter, 4e-12, delta=0.05e-12)
        self.assertAlmostEqual(skew, 2e-12, delta=0.05e-12)

    def test_main_prints_figures(self):
        out = io.StringIO()
        with redirect_stdout(out):
            status = mux41_post.main(["mux41_post.py", str(self.small), str(self.large)])
        self.assertEqual(status, 0)
        self.assertIn("dm_jitter_pp_ps = 6.00", out.getvalue())
        self.assertIn("dm_skew_ps = 3.00", out.getvalue())


class BadInput(unittest.TestCase):

    def fails(self, *paths):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = mux41_post.main(["mux41_post.py", *map(str, paths)])
        self.assertEqual(status, 1)
        self.assertTrue(err.getvalue().startswith("error: "))
        self.assertNotIn("dm_jitter_pp_ps", out.getvalue())

    def test_no_files(self):
        self.fails()

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.fails(Path(folder) / "absent.txt")

    def test_garbled_files(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = {
                "header": "time v(dm) v(dmb)\n0 0 0.7\n1e-9 0.7 0\n",
                "text": "time v(dm) v(dmb) v(vdd)\n0 0 x 0.7\n1e-9 0.7 0 0.7\n",
                "short row": "time v(dm) v(dmb) v(vdd)\n0 0 0.7\n1e-9 0.7 0\n",
                "no supply": "time v(dm) v(dmb) v(vdd)\n0 0 0.7 0\n3e-9 0.7 0 0\n",
                "too short": "time v(dm) v(dmb) v(vdd)\n0 0 0.7 0.7\n1e-9 0.7 0 0.7\n",
                "flat": "time v(dm) v(dmb) v(vdd)\n0 0 0.7 0.7\n3e-9 0 0.7 0.7\n",
            }
            for name, text in cases.items():
                path = Path(folder) / "case.txt"
                path.write_text(text)
                with self.subTest(case=name):
                    self.fails(path)


if __name__ == "__main__":
    unittest.main()
