# ---------------------------------------------------------------------------
# test_channel.py : channel loss, pulse response and delay in ngspice
# ---------------------------------------------------------------------------
import os
import subprocess
import tempfile
import unittest
import warnings

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL = os.path.join(ROOT, "bench", "channel.sp")
# Each run of the tests simulates in a fresh temporary folder, left behind for its logs.
RUN = tempfile.mkdtemp(prefix="gert_test_channel_")

# ---------------------------------------------------------------------------
# Targets and tolerances
# ---------------------------------------------------------------------------

LOSS_8G_DB = -14.0          # ladder alone, 50 ohm ports
LOSS_TOLERANCE_DB = 0.15
PAD_LOSS_8G_DB = -14.55     # 200 fF on both ports
PAD_TOLERANCE_DB = 0.15
DELAY = 1.2e-9              # pulse peak after the pulse centre
DELAY_TOLERANCE = 30e-12    # under half a UI
PULSE_ERROR_LIMIT = 0.02    # of the pulse peak
PEAK_TIME_LIMIT = 2e-12
FAREND_ZDIFF_LOW = 100.0    # ohm at 10 MHz
FAREND_ZDIFF_8G = 89.3      # ohm, 100 ohm with 100 fF across
FAREND_TOLERANCE = 0.01     # relative

# ---------------------------------------------------------------------------
# Pulse and frequency grid
# ---------------------------------------------------------------------------

UI = 62.5e-12
EDGE = 10e-12               # 0 % to 100 %, both edges
START = 20e-12              # PULSE delay
CENTRE = START + EDGE + (UI - EDGE) / 2
STEP = 1e-12                # transient output grid
SPAN = 4e-9                 # transient length
FREQ_STEP = 50e6            # 20 ns inverse FFT window
POINTS = 2400               # AC to 120 GHz, beyond the 51 GHz Bragg cut-off
SAMPLES = 20000             # FREQ_STEP * SAMPLES * STEP = 1


class ChannelOutputError(Exception):
    pass


# ---------------------------------------------------------------------------
# ngspice runs and output reading
# ---------------------------------------------------------------------------

def run_deck(name, body):
    os.makedirs(RUN, exist_ok=True)
    with open(os.path.join(RUN, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset numdgt=10\n")
    deck = os.path.join(RUN, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"{name}\n.include {CHANNEL}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=RUN, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(RUN, name + ".log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or
           any(word in line.lower() for word in ("fatal", "aborted", "singular matrix",
                                                 "timestep too small"))]
    if result.returncode != 0 or bad:
        raise ChannelOutputError(f"ngspice failed on {deck}: {bad[:3]}")


def read_table(path, columns, rows=1):
    if not os.path.isfile(path):
        raise ChannelOutputError(f"missing ngspice output {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelOutputError(f"garbled ngspice output {path}: {error}") from error
    if table.shape[1] != columns or table.shape[0] < rows or not np.all(np.isfinite(table)):
        raise ChannelOutputError(f"garbled ngspice output {path}: shape {table.shape}")
    return table


def read_complex(path, rows=1):
    table = read_table(os.path.join(RUN, path), 3, rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# ---------------------------------------------------------------------------
# Pulse response from S21
# ---------------------------------------------------------------------------

def pulse_spectrum(freq):
    # Trapezoid = rectangle of the 50 % width convolved with a rectangle of the edge.
    return UI * np.sinc(freq * UI) * np.sinc(freq * EDGE) * np.exp(-2j * np.pi * freq * CENTRE)


def pulse_response(gain_at_dc, gain):
    # V(out)/V(src) on the FFT grid, zero above the AC sweep (stop band).
    spectrum = np.zeros(SAMPLES // 2 + 1, dtype=complex)
    spectrum[0] = gain_at_dc
    spectrum[1:len(gain) + 1] = gain
    freq = np.arange(spectrum.size) * FREQ_STEP
    return np.fft.irfft(spectrum * pulse_spectrum(freq) / STEP, SAMPLES)


def peak(wave):
    index = int(np.argmax(wave))
    before, at, after = wave[index - 1:index + 2]
    offset = 0.5 * (before - after) / (before - 2 * at + after)
    return (index + offset) * STEP, at


def compare(reference, wave):
    count = min(len(reference), len(wave))
    _, top = peak(reference)
    error = np.max(np.abs(reference[:count] - wave[:count])) / top
    return error, abs(peak(reference)[0] - peak(wave)[0])


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

PORTS = """Vs   src  0    dc 1 ac 1
Rs   src  in   50
Xch  in   out  channel
Rl   out  0    50
"""

AC_BODY = PORTS + f"""
.control
ac lin 1 1 1
let s21 = 2*v(out)/v(src)
wrdata s21_dc.txt s21
ac lin {POINTS} {FREQ_STEP:g} {POINTS * FREQ_STEP:g}
let s21 = 2*v(out)/v(src)
wrdata s21_grid.txt s21
.endc
"""

PAD_BODY = PORTS + """Cnear in   0    200f
Cfar  out  0    200f
.control
ac lin 1 8e9 8e9
let s21 = 2*v(out)/v(src)
wrdata s21_pad.txt s21
.endc
"""

TRAN_BODY = f"""Vs   src  0    pulse(0 1 {START:g} {EDGE:g} {EDGE:g} {UI - EDGE:g} 100n)
Rs   src  in   50
Xch  in   out  channel
Rl   out  0    50
.control
tran {STEP:g} {SPAN:g} 0 {STEP:g}
linearize v(out)
wrdata pulse.txt v(out)
.endc
"""

FAREND_BODY = """Iin  n    p    dc 0 ac 1
Xfe  p    n    farend
Rref p    0    1g
.control
ac lin 1 10e6 10e6
let zdiff = v(p)-v(n)
wrdata farend_low.txt zdiff
ac lin 1 8e9 8e9
let zdiff = v(p)-v(n)
wrdata farend_8g.txt zdiff
.endc
"""


# ---------------------------------------------------------------------------
# Tests on ngspice runs
# ---------------------------------------------------------------------------

class ChannelTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        run_deck("channel_ac", AC_BODY)
        run_deck("channel_pad", PAD_BODY)
        run_deck("channel_pulse", TRAN_BODY)
        run_deck("channel_farend", FAREND_BODY)

        _, dc = read_complex("s21_dc.txt")
        cls.freq, cls.s21 = read_complex("s21_grid.txt", POINTS)
        cls.gain_at_dc = dc[0].real / 2
        _, pad = read_complex("s21_pad.txt")
        cls.pad_8g = pad[0]
        table = read_table(os.path.join(RUN, "pulse.txt"), 2, int(SPAN / STEP))
        cls.time, cls.pulse = table[:, 0], table[:, 1]

    def test_grid(self):
        expected = np.arange(1, POINTS + 1) * FREQ_STEP
        self.assertTrue(np.allclose(self.freq, expected, rtol=1e-9, atol=1.0))
        self.assertTrue(np.allclose(np.diff(self.time), STEP, rtol=1e-6))
        self.assertLess(np.max(np.abs(self.s21[-100:])), 1e-4)

    def test_loss_at_8g(self):
        loss = 20 * np.log10(np.abs(self.s21[self.freq == 8e9][0]))
        print(f"\nladder_loss_8g_db = {loss:.3f}")
        self.assertAlmostEqual(loss, LOSS_8G_DB, delta=LOSS_TOLERANCE_DB)

    def test_pad_to_pad_loss(self):
        loss = 20 * np.log10(np.abs(self.pad_8g))
        print(f"\npad_to_pad_loss_8g_db = {loss:.3f}")
        self.assertAlmostEqual(loss, PAD_LOSS_8G_DB, delta=PAD_TOLERANCE_DB)

    def test_pulse_matches_inverse_fft(self):
        reference = pulse_response(self.gain_at_dc, self.s21 / 2)
        error, shift = compare(reference, self.pulse)
        print(f"\npulse_error_pct = {100 * error:.3f}\npeak_shift_ps = {shift * 1e12:.3f}")
        self.assertLess(error, PULSE_ERROR_LIMIT)
        self.assertLess(shift, PEAK_TIME_LIMIT)

    def test_delay(self):
        time, top = peak(self.pulse)
        phase = np.unwrap(np.angle(self.s21))
        at_8g = int(np.flatnonzero(self.freq == 8e9)[0])
        phase_delay = -phase[at_8g] / (2 * np.pi * 8e9)
        print(f"\ndelay_ps = {(time - CENTRE) * 1e12:.1f}\npulse_peak_v = {top:.4f}"
              f"\nphase_delay_8g_ps = {phase_delay * 1e12:.1f}")
        self.assertAlmostEqual(time - CENTRE, DELAY, delta=DELAY_TOLERANCE)

    def test_farend(self):
        low = np.abs(read_complex("farend_low.txt")[1][0])
        high = np.abs(read_complex("farend_8g.txt")[1][0])
        self.assertAlmostEqual(low / FAREND_ZDIFF_LOW, 1, delta=FAREND_TOLERANCE)
        self.assertAlmostEqual(high / FAREND_ZDIFF_8G, 1, delta=FAREND_TOLERANCE)


# ---------------------------------------------------------------------------
# Tests of the checks on known answers
# ---------------------------------------------------------------------------

class CheckTest(unittest.TestCase):

    def delayed(self, delay, scale=1.0):
        freq = np.arange(1, SAMPLES // 2 + 1) * FREQ_STEP
        return pulse_response(scale, scale * np.exp(-2j * np.pi * freq * delay))

    def test_pure_delay_gives_the_pulse(self):
        wave = self.delayed(1e-9)
        self.assertAlmostEqual(np.max(wave), 1.0, delta=0.01)
        above = np.flatnonzero(wave > 0.5) * STEP
        self.assertAlmostEqual((above[-1] + above[0]) / 2, CENTRE + 1e-9, delta=STEP)
        self.assertAlmostEqual(above[-1] - above[0], UI, delta=2 * STEP)

    def test_compare_catches_gain_and_delay(self):
        wave = self.delayed(1e-9)
        self.assertLess(compare(wave, wave)[0], 1e-9)
        self.assertGreater(compare(wave, self.delayed(1e-9, 2.0))[0], PULSE_ERROR_LIMIT)
        self.assertGreater(compare(self.delayed(1e-9, 2.0), wave)[0], PULSE_ERROR_LIMIT)
        self.assertGreater(compare(wave, self.delayed(1e-9 + UI))[1], PEAK_TIME_LIMIT)
        self.assertGreater(compare(self.delayed(1e-9 + UI), wave)[1], PEAK_TIME_LIMIT)

    def test_missing_output_fails(self):
        with self.assertRaises(ChannelOutputError):
            read_table(os.path.join(RUN, "no_such_file.txt"), 3)

    def test_garbled_output_fails(self):
        os.makedirs(RUN, exist_ok=True)
        path = os.path.join(RUN, "garbled.txt")
        for text in ("1e9 0.5 -0.2\n2e9 Error: no such vector\n", "1e9 0.5\n", "1e9 nan 0.1\n", ""):
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(ChannelOutputError):
                read_table(path, 3)


if __name__ == "__main__":
    unittest.main()
