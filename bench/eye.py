# ---------------------------------------------------------------------------
# eye.py : far-end bit compare, latency and eye opening
# ---------------------------------------------------------------------------
"""Times are in seconds and voltages in volts. v is V(far P) - V(far N), and a
sent 1 is positive. Bit k of `sent` is sampled at
t_start + (k + latency_ui + phase_ui) * ui.
"""
import math
from typing import NamedTuple

import numpy as np


class WaveformError(ValueError):
    pass


class MeasurementError(ValueError):
    pass


class EyeResult(NamedTuple):
    height_mv: float
    width_ui: float
    phase_ui: float


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def read_waveform(path, column=1, columns=None):
    """Read ngspice wrdata output and return (time, value).

    Time is column 0 and the value is `column` (zero-based). With several
    vectors wrdata writes time-value pairs (time v1 time v2), or one time
    column under wr_singlescale, so the second vector is column 3 or 2.
    `columns`, when given, is the column count the file must have.
    The file must hold numbers only (wr_vecnames off).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveform ({error.strerror})") from error

    rows, numbers = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
        if rows and len(values) != len(rows[0]):
            raise WaveformError(f"{path}:{number}: {len(values)} columns, "
                                f"line {numbers[0]} has {len(rows[0])}")
        rows.append(values)
        numbers.append(number)

    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data lines, a waveform needs two or more")
    table = np.array(rows)
    width = table.shape[1]
    if columns is not None and width != columns:
        raise WaveformError(f"{path}: {width} columns, expected {columns}")
    if not 1 <= column < width:
        raise WaveformError(f"{path}: no column {column} in {width} columns")

    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        raise WaveformError(f"{path}:{numbers[int(np.argmin(finite))]}: NaN or infinite value")
    time, value = table[:, 0], table[:, column]
    step = np.diff(time)
    if (step <= 0).any():
        raise WaveformError(f"{path}:{numbers[int(np.argmax(step <= 0)) + 1]}: time not increasing")
    return time, value


# ---------------------------------------------------------------------------
# Shared helpers
# ---------------------------------------------------------------------------

def _bits(sent):
    sent = np.asarray(sent)
    if sent.ndim != 1 or not np.isin(sent, (0, 1)).all():
        raise MeasurementError("sent bits must be a 1-D sequence of 0 and 1")
    return sent.astype(np.uint8)


def _window(sent, ui, settle, count):
    """First compared bit and the compared bits.

    settle counts from t_start, so the first compared bit is the first one
    sent at least `settle` after it.
    """
    first = math.ceil(settle / ui - 1e-9)
    if first < 0 or count < 1 or first + count > len(sent):
        raise MeasurementError(f"compared bits {first} to {first + count - 1} "
                               f"are not all among the {len(sent)} sent")
    return first, sent[first:first + count]


def _sample(t, v, times):
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError(f"samples from {times.min() * 1e9:.4f} to {times.max() * 1e9:.4f} ns "
                               f"fall outside the waveform ({t[0] * 1e9:.4f} to {t[-1] * 1e9:.4f} ns)")
    return np.interp(times, t, v)


def _span(mask, index):
    """First and last index of the run of True in mask that holds index."""
    low = high = index
    while low > 0 and mask[low - 1]:
        low -= 1
    while high < len(mask) - 1 and mask[high + 1]:
        high += 1
    return low, high


# ---------------------------------------------------------------------------
# Latency
# ---------------------------------------------------------------------------

COARSE_PHASES = 16
AGREE_MIN = 0.90        # best shift
RIVAL_MAX = 0.75        # every shift two or more UI away from the best
OVERLAP_MIN = 32        # bits
FLAT_TOLERANCE = 1e-6   # V, equal openings or margins


class LatencyResult(NamedTuple):
    shift_ui: int
    agreement: float


def best_latency(t, v, sent, ui, t_start, max_shift=64):
    """Whole UI from t_start to the best sampling point of bit 0.

    The waveform is sampled once a UI at 16 phases, and the signs are
    matched against the sent bits at every shift up to max_shift. Keep
    max_shift under the pattern period (127 for PRBS7) or a repeat of the
    pattern matches as well as the true shift.

    A closed eye still returns its best shift with the share of bits that
    agree there, so the caller can count the errors. Only a waveform that
    is too short, or an open eye matched as well two UI away, raises.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    sent = _bits(sent)
    signs = 2.0 * sent - 1.0
    if t_start < t[0]:
        raise MeasurementError("t_start lies before the waveform")
    slots = int((t[-1] - t_start) / ui)

    shifts = [shift for shift in range(max_shift + 1)
              if min(len(sent), slots - shift) >= OVERLAP_MIN]
    if not shifts:
        raise MeasurementError(f"waveform holds {slots} UI, too short to find the latency")

    agreement = np.zeros((COARSE_PHASES, len(shifts)))
    soft = np.zeros_like(agreement)
    for row in range(COARSE_PHASES):
        phase = (row + 0.5) / COARSE_PHASES * ui
        samples = _sample(t, v, t_start + np.arange(slots) * ui + phase)
        for column, shift in enumerate(shifts):
            length = min(len(sent), slots - shift)
            seen = samples[shift:shift + length]
            agreement[row, column] = np.mean((seen > 0) == (sent[:length] == 1))
            soft[row, column] = np.mean(seen * signs[:length])

    # Ties in agreement go to the larger mean margin, which favours the eye
    # centre. A flat top still ties, so its middle decides the whole UI.
    best_agreement = float(agreement.max())
    margin = np.where(agreement == best_agreement, soft, -np.inf)
    tied = margin >= margin.max() - FLAT_TOLERANCE
    positions = np.add.outer((np.arange(COARSE_PHASES) + 0.5) / COARSE_PHASES, shifts)
    best = math.floor(positions[tied].mean())

    # Neighbouring shifts can match too when the eye straddles the UI edge.
    rivals = [agreement[:, index].max() for index, shift in enumerate(shifts)
              if abs(shift - best) >= 2]
    if best_agreement >= AGREE_MIN and rivals and max(rivals) > RIVAL_MAX:
        raise MeasurementError(f"latency ambiguous: {best_agreement:.3f} at {best} UI "
                               f"against {max(rivals):.3f} elsewhere")
    return LatencyResult(best, best_agreement)


def latency(t, v, sent, ui, t_start, max_shift=64):
    """best_latency's shift, which must match AGREE_MIN of the bits."""
    best, agreement = best_latency(t, v, sent, ui, t_start, max_shift)
    if agreement < AGREE_MIN:
        raise MeasurementError(f"no shift matches the sent bits: best {agreement:.3f} "
                               f"at {best} UI, {AGREE_MIN} needed")
    return best


# ---------------------------------------------------------------------------
# Bit compare
# ---------------------------------------------------------------------------

def compare(t, v, sent, ui, t_start, latency_ui, phase_ui, settle, count):
    """Errors and the number of bits compared at one phase with a 0 V threshold.

    Only bits that were sent and whose sampling time lies on the waveform
    are compared, so a short run or a short pattern returns fewer bits than
    count and the bit-count row fails on it. No bit to compare raises.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    sent = _bits(sent)
    first = math.ceil(settle / ui - 1e-9)
    if first < 0 or count < 1:
        raise MeasurementError(f"no bits to compare from bit {first}, count {count}")
    bits = sent[first:first + count]
    times = t_start + (first + latency_ui + phase_ui + np.arange(len(bits))) * ui
    inside = (times >= t[0]) & (times <= t[-1])
    if not inside.any():
        raise MeasurementError(f"none of bits {first} to {first + count - 1} is sent and "
                               f"sampled on the waveform ({t[0] * 1e9:.4f} to "
                               f"{t[-1] * 1e9:.4f} ns)")
    bits, times = bits[inside], times[inside]
    decided = np.interp(times, t, v) > 0
    return int(np.count_nonzero(decided != (bits == 1))), int(len(bits))


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------

def eye(t, v, sent, ui, t_start, latency_ui, settle, count, step=0.25e-12):
    """Eye height, width and best phase over the compared bits.

    The phase grid runs from half a UI before to half a UI past the UI
    that latency_ui points at, so an eye that straddles the UI edge is
    measured whole. phase_ui is then between -0.5 and 1.5.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    first, bits = _window(_bits(sent), ui, settle, count)
    ones = bits == 1
    if ones.all() or not ones.any():
        raise MeasurementError("compared bits need both ones and zeros")

    points = math.ceil(ui / step - 1e-9)
    grid = ui / points
    offsets = (np.arange(2 * points) - points // 2) * grid
    centres = t_start + (first + latency_ui + np.arange(count)) * ui
    samples = _sample(t, v, offsets[:, None] + centres[None, :])

    opening = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    right = ((samples > 0) == ones[None, :]).all(axis=1)

    # Take the middle of a flat top, so that an ideal eye is sampled at its
    # centre rather than at its first grid point.
    peak = int(np.argmax(opening))
    low, high = _span(opening >= opening[peak] - FLAT_TOLERANCE, peak)
    best = (low + high) // 2

    width = 0
    if right[best]:
        low, high = _span(right, best)
        width = high - low + 1
    return EyeResult(height_mv=float(opening[best]) * 1e3,
                     width_ui=width * grid / ui,
                     phase_ui=float(offsets[best]) / ui)
