# ---------------------------------------------------------------------------
# test_lane.py : lane sources, tie-offs, energy and supply start
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane   # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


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


class PeakToPeak(unittest.TestCase):

    def test_known_answer(self):
        time = np.linspace(0, 20e-9, 20001)
        wave = 0.69 + 0.010 * np.sin(2 * np.pi * 1.3e9 * time)
        self.assertAlmostEqual(lane.peak_to_peak(time, wave, 3e-9, 18e-9), 0.020, places=5)

    def test_failure_stops_the_lane(self):
        time = np.linspace(0, 20e-9, 201)
        with self.assertRaises(SystemExit):
            lane.peak_to_peak(time, 0 * time, 10e-9, 25e-9)


class PadWindow(unittest.TestCase):

    def test_compared_bits_less_the_flight(self):
        start, stop = lane.pad_window(1e-9, 30, 0.5)
        self.assertAlmostEqual(start, 1e-9 + (lane.SETTLE_UI + 30.5) * lane.UI - lane.FLIGHT)
        self.assertAlmostEqual((stop - start) / lane.UI, lane.COMPARED)

    def test_fewer_bits_shorter_window(self):
        start, stop = lane.pad_window(1e-9, 30, 0.5, bits=100)
        self.assertAlmostEqual((stop - start) / lane.UI, 100)

    def test_latency_moves_it(self):
        early = lane.pad_window(1e-9, 30, 0.0)[0]
        late = lane.pad_window(1e-9, 31, 0.25)[0]
        self.assertAlmostEqual((late - early) / lane.UI, 1.25)


class SupplyStart(unittest.TestCase):
    """lane_params_good.txt: 50 ohm a side at pcode 2 and ncode 1, the post
    tap a quarter of each side at FFE code 1."""

    def setUp(self):
        self.params = lane.read_params(CASES / "lane_params_good.txt")

    def start(self, bits, ffe=1, pcode=2, ncode=1):
        return lane.supply_start(self.params, bits, ffe, pcode, ncode, 0.7)

    @staticmethod
    def drooped(amps):
        return amps / (1 + 0.5 * amps / 0.7)

    def test_transitions_only(self):
        amps, vddd = self.start([0, 1] * 4)
        self.assertAlmostEqual(amps, self.drooped(0.7 / 200), delta=1e-9)
        self.assertAlmostEqual(vddd, 0.7 - 0.5 * amps, delta=1e-12)

    def test_steady_bits_fight_the_post_legs(self):
        # pads at 0.4375 and 0.2625 V, 15 mS up on p and 5 mS up on n
        amps, _ = self.start([1] * 8)
        self.assertAlmostEqual(amps, self.drooped(0.2625 * 15e-3 + 0.4375 * 5e-3), delta=1e-9)

    def test_no_deemphasis_draws_the_load_current(self):
        amps, _ = self.start([1] * 8, ffe=0)
        self.assertAlmostEqual(amps, self.drooped(0.7 / 200), delta=1e-9)

    def test_half_and_half(self):
        amps, _ = self.start([0, 0, 1, 1] * 2)
        self.assertAlmostEqual(amps, self.drooped((6.125e-3 + 3.5e-3) / 2), delta=1e-9)

    def test_pull_up_and_pull_down_codes_in_both_orders(self):
        amps, _ = self.start([0, 1] * 4, pcode=3, ncode=0)
        self.assertAlmostEqual(amps, self.drooped(0.7 / (40 + 100 + 90)), delta=1e-9)
        amps, _ = self.start([0, 1] * 4, pcode=0, ncode=3)
        self.assertAlmostEqual(amps, self.drooped(0.7 / (80 + 100 + 40)), delta=1e-9)

    def test_garbled_file_fails(self):
        with self.assertRaises(SystemExit):
            lane.read_params(CASES / "lane_params_garbled.txt")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                lane.read_params(Path(folder) / "params.txt")

    def test_gap_in_indices_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            path.write_text("vddd 0 0.7\nz_pu 0 50\nz_pu 2 51\n")
            with self.assertRaises(SystemExit):
                lane.read_params(path)

    def test_missing_entry_fails(self):
        del self.params["z_pd"]
        with self.assertRaises(SystemExit):
            self.start([0, 1] * 4)
        with self.assertRaises(SystemExit):
            lane.supply_start(lane.read_params(CASES / "lane_params_good.txt"), [0, 1] * 4,
                              2, 2, 1, 0.7)

    def test_steady_above_transition_fails(self):
        self.params["v_steady"] = np.array([0.35, 0.4])
        with self.assertRaises(SystemExit):
            self.start([0, 1] * 4)

    def test_bad_pattern_fails(self):
        for bits in ([0, 2, 1, 1], [[0, 1], [1, 0]], [1]):
            with self.assertRaises(SystemExit):
                self.start(bits)


class SupplyMean(unittest.TestCase):

    def test_mean_current(self):
        time = np.linspace(0, 10e-9, 1001)
        current = -(1 + time / 1e-9) * 1e-3
        self.assertAlmostEqual(lane.mean_current(time, current, 4e-9, 8e-9), -7e-3, delta=1e-9)
        with self.assertRaises(SystemExit):
            lane.mean_current(time, current, 8e-9, 12e-9)


class Deck(unittest.TestCase):

    def text(self, start, step=lane.STEP):
        env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "header.spice",
               "SIGNOFF_NETLIST": "netlist.spice"}
        codes = {"ffe_code": 8, "pcode": 52, "ncode": 46, "release_code": (0, 1, 2, 3),
                 "ibal_code": (3, 0, 4, 1)}
        sent = np.tile([0, 1, 1, 0], 8)
        launches = 1e-9 + np.arange(4) * lane.WORD2
        return lane.deck(env, sent, launches, 5e-9, codes, start, step).splitlines()

    def test_package_starts_at_the_given_current(self):
        lines = self.text((5e-3, 0.6975))
        self.assertIn("Lpkg vsup vpkg 3e-10 ic=5.000000e-03", lines)
        self.assertIn(".ic v(vddd)=0.697500 v(vpkg)=0.7", lines)

    def test_step(self):
        lines = self.text((5e-3, 0.6975), step=2e-12)
        self.assertIn(".tran 2.00e-12 5.0000e-09 0 2.00e-12 uic", lines)


class Timing(unittest.TestCase):

    def test_room_for_latency(self):
        # the last eye sample sits 1.5 UI past the latency's whole UI
        self.assertGreaterEqual(lane.LATENCY_MAX + 2 - 1.5, 32.6 + 3)

    def test_sent_bits_cover_the_compared_ones(self):
        self.assertGreaterEqual(8 * lane.WORDS, lane.SETTLE_UI + lane.COMPARED + lane.SPARE)
        self.assertEqual(lane.COMPARED, 2 * 127)


class Environment(unittest.TestCase):

    def test_missing_corner_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(SystemExit):
                lane.environment()


if __name__ == "__main__":
    unittest.main()
