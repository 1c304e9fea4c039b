# ---------------------------------------------------------------------------
# test_eye.py : far-end compare, latency and eye on known waveforms
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

import numpy as np

BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")
sys.path.insert(0, BENCH)
import eye  # noqa: E402
import prbs  # noqa: E402

# ---------------------------------------------------------------------------
# Synthetic far-end waveform
# ---------------------------------------------------------------------------

UI = 62.5e-12
T_START = 0.5e-9
MAIN = 0.100        # V, cursor
POST = 0.040        # V, one post-cursor tap
EDGE = 0.8 * UI     # linear edge, 0 % to 100 %
SETTLE = 2e-9       # first compared bit is bit 32
COUNT = 254

# Closed form for MAIN, POST and EDGE:
#   height = 2 (MAIN - POST), from the 0-0-1 and 1-1-0 patterns = 120 mV
#   the latest entry crossing is the 0-0-1 edge, at EDGE (1/2 + POST / (2 MAIN))
#   after the edge starts, and the earliest exit is the next edge's midpoint at
#   UI + EDGE / 2, so width = 1 - (EDGE / UI) POST / (2 MAIN) = 0.84 UI
#   the flat top runs from EDGE to UI after the edge starts, centred at 0.9 UI
HEIGHT_MV = 2e3 * (MAIN - POST)
WIDTH_UI = 1 - (EDGE / UI) * POST / (2 * MAIN)
CENTRE_UI = (EDGE / UI + 1) / 2

HEIGHT_TOLERANCE_MV = 1.0
WIDTH_TOLERANCE_UI = 0.01
PHASE_TOLERANCE_UI = 0.01


def levels_of(bits):
    signs = 2.0 * np.asarray(bits, float) - 1.0
    previous = np.concatenate([[-1.0], signs[:-1]])
    return MAIN * signs + POST * previous


def waveform(levels, delay_ui):
    """PWL points: bit k's edge starts at T_START + (k + delay_ui) UI."""
    idle = -MAIN - POST
    times, values = [0.0], [idle]
    previous = idle
    for index, level in enumerate(levels):
        start = T_START + (index + delay_ui) * UI
        times += [start, start + EDGE]
        values += [previous, level]
        previous = level
    times.append(times[-1] + 3 * UI)
    values.append(previous)
    return np.array(times), np.array(values)


def sent_bits():
    return prbs.prbs7(380)


def write_wrdata(path, columns):
    """Rows in the layout ngspice wrdata writes."""
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write("".join(f" {value:.8e} " for value in row) + "\n")


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------

class KnownEye(unittest.TestCase):

    def measure(self, t, v, sent, latency_ui):
        return eye.eye(t, v, sent, UI, T_START, latency_ui, SETTLE, COUNT)

    def test_closed_form(self):
        sent = sent_bits()
        t, v = waveform(levels_of(sent), 23.0)
        result = self.measure(t, v, sent, 23)
        self.assertAlmostEqual(result.height_mv, HEIGHT_MV, delta=HEIGHT_TOLERANCE_MV)
        self.assertAlmostEqual(result.width_ui, WIDTH_UI, delta=WIDTH_TOLERANCE_UI)
        self.assertAlmostEqual(result.phase_ui, CENTRE_UI, delta=PHASE_TOLERANCE_UI)

    def test_any_fraction_of_a_ui(self):
        # Delays of .15 and .5 put the eye across the UI edge of the latency.
        sent = sent_bits()
        for delay_ui in (23.0, 23.5, 22.15, 22.95):
            with self.subTest(delay_ui=delay_ui):
                t, v = waveform(levels_of(sent), delay_ui)
                latency_ui = eye.latency(t, v, sent, UI, T_START)
                result = self.measure(t, v, sent, latency_ui)
                self.assertAlmostEqual(result.height_mv, HEIGHT_MV, delta=HEIGHT_TOLERANCE_MV)
                self.assertAlmostEqual(result.width_ui, WIDTH_UI, delta=WIDTH_TOLERANCE_UI)
                self.assertAlmostEqual(latency_ui + result.phase_ui, delay_ui + CENTRE_UI,
                                       delta=PHASE_TOLERANCE_UI)
                errors, bits = eye.compare(t, v, sent, UI, T_START, latency_ui,
                                           result.phase_ui, SETTLE, COUNT)
                self.assertEqual((errors, bits), (0, COUNT))

    def test_lowest_one_either_order(self):
        sent = sent_bits()
        ones = [k for k in range(32, 32 + COUNT) if sent[k] and sent[k - 1]]
        early, late = ones[0], ones[-1]
        for first, second in ((early, late), (late, early)):
            with self.subTest(lowest=second):
                levels = levels_of(sent)
                levels[first] = 0.020
                levels[second] = 0.010
                t, v = waveform(levels, 23.0)
                result = self.measure(t, v, sent, 23)
                self.assertAlmostEqual(result.height_mv, 1e3 * (0.010 - (POST - MAIN)),
                                       delta=HEIGHT_TOLERANCE_MV)

    def test_highest_zero_either_order(self):
        sent = sent_bits()
        zeros = [k for k in range(32, 32 + COUNT) if not sent[k] and not sent[k - 1]]
        early, late = zeros[0], zeros[-1]
        for first, second in ((early, late), (late, early)):
            with self.subTest(highest=second):
                levels = levels_of(sent)
                levels[first] = -0.030
                levels[second] = -0.020
                t, v = waveform(levels, 23.0)
                result = self.measure(t, v, sent, 23)
                self.assertAlmostEqual(result.height_mv, 1e3 * ((MAIN - POST) + 0.020),
                                       delta=HEIGHT_TOLERANCE_MV)

    def test_outside_window_ignored(self):
        sent = sent_bits()
        levels = levels_of(sent)
        levels[[5, 300]] = 0.0
        t, v = waveform(levels, 23.0)
        result = self.measure(t, v, sent, 23)
        self.assertAlmostEqual(result.height_mv, HEIGHT_MV, delta=HEIGHT_TOLERANCE_MV)

    def test_window_past_waveform(self):
        sent = sent_bits()
        t, v = waveform(levels_of(sent)[:200], 23.0)
        with self.assertRaises(eye.MeasurementError):
            self.measure(t, v, sent, 23)


# ---------------------------------------------------------------------------
# Latency and compare
# ---------------------------------------------------------------------------

class Latency(unittest.TestCase):

    def test_exact(self):
        # latency is the whole part of the delay to the eye centre
        sent = sent_bits()
        for delay_ui in (0, 1, 23, 40):
            for fraction in (0.05, 0.5, 0.95):
                with self.subTest(delay_ui=delay_ui, fraction=fraction):
                    t, v = waveform(levels_of(sent), delay_ui + fraction - CENTRE_UI)
                    self.assertEqual(eye.latency(t, v, sent, UI, T_START), delay_ui)

    def test_inverted_polarity(self):
        sent = sent_bits()
        t, v = waveform(levels_of(sent), 23.0)
        with self.assertRaises(eye.MeasurementError):
            eye.latency(t, -v, sent, UI, T_START)
        errors, bits = eye.compare(t, -v, sent, UI, T_START, 23, CENTRE_UI, SETTLE, COUNT)
        self.assertEqual((errors, bits), (COUNT, COUNT))

    def test_dead_lane(self):
        sent = sent_bits()
        t = np.linspace(0, 30e-9, 1001)
        with self.assertRaises(eye.MeasurementError):
            eye.latency(t, np.full_like(t, 0.05), sent, UI, T_START)

    def test_beyond_search(self):
        sent = sent_bits()
        t, v = waveform(levels_of(sent), 80.1)
        with self.assertRaises(eye.MeasurementError):
            eye.latency(t, v, sent, UI, T_START)

    def test_slip_counted(self):
        # Bit 159 is lost in the middle of the window, so from there on bit
        # k's slot carries bit k + 1.
        sent = sent_bits()
        slipped = np.concatenate([sent[:159], sent[160:], [0]])
        t, v = waveform(levels_of(slipped), 23.0)
        expected = int(np.count_nonzero(sent[159:286] != sent[160:287]))
        self.assertGreater(expected, 40)
        errors, bits = eye.compare(t, v, sent, UI, T_START, 23, CENTRE_UI, SETTLE, COUNT)
        self.assertEqual((errors, bits), (expected, COUNT))
        self.assertEqual(eye.eye(t, v, sent, UI, T_START, 23, SETTLE, COUNT).width_ui, 0)

    def test_short_run_counts_only_the_bits_compared(self):
        # The waveform ends half a UI after bit 131's sample, so bits 32 to
        # 131 are decided and the other 154 are not.
        sent = sent_bits()
        t, v = waveform(levels_of(sent), 23.0)
        end = T_START + (32 + 100 + 23 + CENTRE_UI - 0.5) * UI
        keep = t <= end
        errors, bits = eye.compare(t[keep], v[keep], sent, UI, T_START, 23, CENTRE_UI,
                                   SETTLE, COUNT)
        self.assertEqual((errors, bits), (0, 100))

    def test_short_pattern_counts_only_the_bits_sent(self):
        sent = sent_bits()
        t, v = waveform(levels_of(sent), 23.0)
        errors, bits = eye.compare(t, v, sent[:32 + 200], UI, T_START, 23, CENTRE_UI,
                                   SETTLE, COUNT)
        self.assertEqual((errors, bits), (0, 200))

    def test_nothing_to_compare_fails(self):
        sent = sent_bits()
        t, v = waveform(levels_of(sent), 23.0)
        keep = t < T_START + 40 * UI
        with self.assertRaises(eye.MeasurementError):
            eye.compare(t[keep], v[keep], sent, UI, T_START, 23, CENTRE_UI, SETTLE, COUNT)
        with self.assertRaises(eye.MeasurementError):
            eye.compare(t, v, sent[:32], UI, T_START, 23, CENTRE_UI, SETTLE, COUNT)

    def test_closed_eye_best_match(self):
        # A second post-cursor larger than the margin closes the eye: every
        # 0-0-1 and 1-1-0 bit lands on the wrong side, about a quarter of all.
        sent = sent_bits()
        signs = 2.0 * sent - 1.0
        first, second = np.roll(signs, 1), np.roll(signs, 2)
        first[0], second[:2] = -1.0, -1.0
        levels = MAIN * signs + POST * first + 0.070 * second
        t, v = waveform(levels, 23.0 - CENTRE_UI + 0.5)
        with self.assertRaises(eye.MeasurementError):
            eye.latency(t, v, sent, UI, T_START)
        shift, agreement = eye.best_latency(t, v, sent, UI, T_START)
        self.assertEqual(shift, 23)
        self.assertLess(agreement, eye.AGREE_MIN)
        self.assertGreater(agreement, 0.6)

        window = sent[32:32 + COUNT]
        before1, before2 = sent[31:31 + COUNT], sent[30:30 + COUNT]
        expected = int(np.count_nonzero((before1 == before2) & (before1 != window)))
        result = eye.eye(t, v, sent, UI, T_START, shift, SETTLE, COUNT)
        errors, bits = eye.compare(t, v, sent, UI, T_START, shift, result.phase_ui,
                                   SETTLE, COUNT)
        self.assertEqual((errors, bits), (expected, COUNT))
        self.assertGreater(errors, 40)
        self.assertAlmostEqual(result.height_mv, 2e3 * (MAIN - POST - 0.070), delta=1.0)
        self.assertEqual(result.width_ui, 0)

    def test_closed_eye_garbled_still_fails(self):
        sent = sent_bits()
        t = np.linspace(0, 1e-9, 101)
        with self.assertRaises(eye.MeasurementError):
            eye.best_latency(t, np.zeros_like(t), sent, UI, T_START)

    def test_not_bits(self):
        t, v = waveform(levels_of(sent_bits()), 23.0)
        with self.assertRaises(eye.MeasurementError):
            eye.compare(t, v, [0, 1, 2] * 120, UI, T_START, 23, CENTRE_UI, SETTLE, COUNT)


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

class Files(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name, text=None):
        path = os.path.join(self.folder.name, name)
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        return path

    def test_end_to_end(self):
        # Resampled on a 1 ps grid as a simulator would write it.
        sent = sent_bits()
        edges, values = waveform(levels_of(sent), 23.3)
        t = np.arange(0, edges[-1], 1e-12)
        v = np.interp(t, edges, values)
        path = self.path("far.txt")
        write_wrdata(path, (t, v, t, 0.35 + v / 2))

        time, difference = eye.read_waveform(path, column=1, columns=4)
        self.assertTrue(np.allclose(difference, v, atol=1e-9))
        latency_ui = eye.latency(time, difference, sent, UI, T_START)
        result = eye.eye(time, difference, sent, UI, T_START, latency_ui, SETTLE, COUNT)
        errors, bits = eye.compare(time, difference, sent, UI, T_START, latency_ui,
                                   result.phase_ui, SETTLE, COUNT)
        self.assertEqual((errors, bits), (0, COUNT))
        self.assertAlmostEqual(result.height_mv, HEIGHT_MV, delta=HEIGHT_TOLERANCE_MV)
        self.assertAlmostEqual(result.width_ui, WIDTH_UI, delta=WIDTH_TOLERANCE_UI)

        _, positive = eye.read_waveform(path, column=3)
        self.assertAlmostEqual(float(positive.max()), 0.35 + (MAIN + POST) / 2, places=6)

    def test_missing(self):
        with self.assertRaises(eye.WaveformError):
            eye.read_waveform(self.path("absent.txt"))

    def test_empty(self):
        for text in ("", "\n  \n"):
            with self.subTest(text=text), self.assertRaises(eye.WaveformError):
                eye.read_waveform(self.path("empty.txt", text))

    def test_garbled(self):
        cases = {
            "word": " 0.0e+00  1.0e-01 \n 1.0e-12  abc \n",
            "header": "time v(far)\n 0.0e+00  1.0e-01 \n 1.0e-12  1.0e-01 \n",
            "ragged": " 0.0e+00  1.0e-01 \n 1.0e-12  1.0e-01  2.0e-01 \n",
            "single line": " 0.0e+00  1.0e-01 \n",
            "repeated time": " 0.0e+00  1.0e-01 \n 1.0e-12  1.0e-01 \n 1.0e-12  1.0e-01 \n",
            "time backwards": " 0.0e+00  1.0e-01 \n 2.0e-12  1.0e-01 \n 1.0e-12  1.0e-01 \n",
        }
        for name, text in cases.items():
            with self.subTest(case=name), self.assertRaises(eye.WaveformError):
                eye.read_waveform(self.path("garbled.txt", text))

    def test_nan(self):
        for text in (" 0.0e+00  1.0e-01 \n 1.0e-12  nan \n",
                     " 0.0e+00  1.0e-01 \n nan  1.0e-01 \n",
                     " 0.0e+00  1.0e-01 \n 1.0e-12  inf \n"):
            with self.subTest(text=text), self.assertRaises(eye.WaveformError):
                eye.read_waveform(self.path("nan.txt", text))

    def test_wrong_columns(self):
        path = self.path("pairs.txt")
        write_wrdata(path, ([0.0, 1e-12], [0.1, 0.1], [0.0, 1e-12], [0.2, 0.2]))
        with self.assertRaises(eye.WaveformError):
            eye.read_waveform(path, columns=2)
        with self.assertRaises(eye.WaveformError):
            eye.read_waveform(path, column=4)
        with self.assertRaises(eye.WaveformError):
            eye.read_waveform(path, column=0)


if __name__ == "__main__":
    unittest.main()
