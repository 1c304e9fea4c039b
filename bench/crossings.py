# ---------------------------------------------------------------------------
# crossings.py : level crossings, pattern jitter, slot spread and skew
# ---------------------------------------------------------------------------
"""Times in seconds. Crossings are found by linear interpolation between
samples, so the waveform should be sampled at a step well under its edge."""
import math

import numpy as np


class CrossingError(ValueError):
    pass


def _waveform(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape:
        raise CrossingError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise CrossingError(f"{len(t)} samples, a waveform needs two or more")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise CrossingError("NaN or infinite sample")
    if (np.diff(t) <= 0).any():
        raise CrossingError("time not increasing")
    return t, v


def crossings(t, v, level, start=None, stop=None):
    """Times and directions (+1 rising, -1 falling) of v crossing level.

    A sample that sits exactly on the level counts once, with the direction
    from the samples around it.
    """
    t, v = _waveform(t, v)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    low, high = v[index] - level, v[index + 1] - level
    times = t[index] + (t[index + 1] - t[index]) * low / (low - high)
    directions = np.where(above[index + 1], 1, -1)
    keep = np.ones(len(times), bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep], directions[keep]


def grid_residuals(times, ui):
    """Crossing times against the UI grid that fits them best.

    The grid phase is the circular mean of the crossings, and each residual
    is wrapped into half a UI either side of it.
    """
    times = np.asarray(times, float)
    if len(times) < 2:
        raise CrossingError(f"{len(times)} crossings, two or more are needed")
    angle = 2 * math.pi * times / ui
    centre = math.atan2(np.sin(angle).sum(), np.cos(angle).sum())
    wrapped = np.angle(np.exp(1j * (angle - centre)))
    return wrapped * ui / (2 * math.pi)


def pattern_jitter_pp(t, v, level, ui, start=None, stop=None):
    """Peak-to-peak spread of the crossings against the UI grid."""
    times, _ = crossings(t, v, level, start, stop)
    residuals = grid_residuals(times, ui)
    return float(residuals.max() - residuals.min())


def slot_means(t, v, level, ui, slots=4, origin=0.0, start=None, stop=None):
    """Mean residual against the UI grid of the crossings in each slot.

    A crossing's slot is the index of its grid point, counted in UI from
    origin, modulo slots: in a quarter-rate mux, the phase that launched the
    bit. Every slot must hold at least two crossings.
    """
    times, _ = crossings(t, v, level, start, stop)
    residuals = grid_residuals(times, ui)
    index = np.rint((times - residuals - origin) / ui).astype(int) % slots
    means = []
    for slot in range(slots):
        mine = residuals[index == slot]
        if len(mine) < 2:
            raise CrossingError(f"{len(mine)} crossings in slot {slot}, two or more are needed")
        means.append(float(mine.mean()))
    return np.array(means)


def slot_spread(t, v, level, ui, slots=4, origin=0.0, start=None, stop=None):
    """Largest minus least of the slot means, in seconds."""
    means = slot_means(t, v, level, ui, slots, origin, start, stop)
    return float(means.max() - means.min())


def skew(t, v, vb, level, start=None, stop=None, window=None):
    """Skew of v against its complement vb, in seconds, sign dropped.

    Each crossing of v is paired with the nearest opposite crossing of vb
    within `window` (default: the median spacing of v's crossings over 2).
    The mean of the paired differences is taken on rising and on falling
    v, and the larger magnitude of the two is returned.
    """
    times, directions = crossings(t, v, level, start, stop)
    times_b, directions_b = crossings(t, vb, level, start, stop)
    if len(times) < 2 or len(times_b) < 2:
        raise CrossingError("too few crossings to pair")
    if window is None:
        window = float(np.median(np.diff(times))) / 2
    means = []
    for direction in (1, -1):
        mine = times[directions == direction]
        theirs = times_b[directions_b == -direction]
        if not len(mine) or not len(theirs):
            raise CrossingError(f"no {'rising' if direction > 0 else 'falling'} edges to pair")
        nearest = theirs[np.abs(theirs[None, :] - mine[:, None]).argmin(axis=1)]
        paired = np.abs(nearest - mine) <= window
        if not paired.any():
            raise CrossingError("no complement crossing near any edge")
        if paired.mean() < 0.9:
            raise CrossingError(f"only {paired.mean():.0%} of the edges have a complement edge")
        means.append(float(np.mean(mine[paired] - nearest[paired])))
    return max(abs(mean) for mean in means)
