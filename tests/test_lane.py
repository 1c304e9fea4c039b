# ---------------------------------------------------------------------------
# test_lane.py : the lane script's sources, tie-offs and energy
# ---------------------------------------------------------------------------
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane   # noqa: E402


class CodeNets(unittest.TestCase):

    def nets(self, **change):
        codes = {"ffe_code": 3, "pcode": 0b0000101, "ncode": 0b1000000,
                 "release_code": (0, 1, 2, 3), "ibal_code": (3, 0, 4, 1)}
        codes.update(change)
        return lane.code_nets(codes).split()

    def test_port_count(self):
        self.assertEqual(len(self.nets()), 8 + 8 + 7 + 7 + 8 + 12)

    def test_ffe_thermometer_and_complement(self):
        nets = self.nets()
        self.assertEqual(nets[0:8], ["vddd"] * 3 + ["0"] * 5)
        self.assertEqual(nets[8:16], ["0"] * 3 + ["vddd"] * 5)

    def test_pcode_active_low_lsb_first(self):
        self.assertEqual(self.nets()[16:23], ["0", "vddd", "0", "vddd", "vddd", "vddd", "vddd"])

    def test_ncode_active_high_lsb_first(self):
        self.assertEqual(self.nets()[23:30], ["0"] * 6 + ["vddd"])

    def test_release_and_ibal_lsb_first(self):
        nets = self.nets()
        self.assertEqual(nets[30:38], ["0", "0", "vddd", "0", "0", "vddd", "vddd", "vddd"])
        self.assertEqual(nets[38:41], ["vddd", "vddd", "0"])
        self.assertEqual(nets[44:47], ["0", "0", "vddd"])


class Sources(unittest.TestCase):

    def test_stream_edges_at_launch(self):
        text = lane.stream_source("d0", "d0", [0, 1, 1, 0], [1e-9, 2e-9, 3e-9, 4e-9], 0.7)
        values = [float(x) for x in text.split("PWL(")[1].split(")")[0].split()]
        times, levels = values[0::2], values[1::2]
        self.assertEqual(levels[0], 0.0)
        self.assertAlmostEqual(times[1], 2e-9)
        self.assertAlmostEqual(times[2], 2e-9 + lane.DATA_EDGE)
        self.assertEqual(levels[1:3], [0.0, 0.7])
        self.assertAlmostEqual(times[3], 4e-9)
        self.assertEqual(levels[3:5], [0.7, 0.0])
        self.assertEqual(len(times), 5)
        self.assertIn(f"d0_src d0 {lane.DATA_SOURCE}", text)

    def test_clock_phases_a_ui_apart(self):
        lines = lane.clock_sources(0.7).splitlines()
        delays = [float(line.split()[5]) for line in lines if line.startswith("V")]
        self.assertEqual(len(delays), 4)
        np.testing.assert_allclose(np.diff(delays), [lane.UI] * 3)


class Energy(unittest.TestCase):

    def test_constant_current(self):
        time = np.linspace(0, 10e-9, 1001)
        current = np.full_like(time, -2e-3)
        joules = lane.energy(time, current, 0.7, 2e-9, 6e-9)
        self.assertAlmostEqual(joules, 0.7 * 2e-3 * 4e-9, delta=1e-16)

    def test_window_outside_run_fails(self):
        time = np.linspace(0, 1e-9, 11)
        with self.assertRaises(SystemExit):
            lane.energy(time, np.zeros_like(time), 0.7, 0.5e-9, 2e-9)

    def test_sign_follows_source_convention(self):
        time = np.linspace(0, 1e-9, 11)
        self.assertLess(lane.energy(time, np.full_like(time, 1e-3), 0.7, 0, 1e-9), 0)


class Environment(unittest.TestCase):

    def test_missing_corner_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(SystemExit):
                lane.environment()


if __name__ == "__main__":
    unittest.main()
