#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mux41_post.py : dm pattern jitter and dm to dmb skew
# ---------------------------------------------------------------------------
"""Reads the wrdata files of mux41_tb (time, dm, dmb, vdd) and prints the
worst pattern jitter and skew over all of them."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402

UI      = 62.5e-12
START   = 2e-9                       # first PRBS7 bits on dm, preamble skipped
COLUMNS = ["time", "v(dm)", "v(dmb)", "v(vdd)"]


def load(path):
    """Time, dm, dmb and the supply level from one wrdata file."""
    with open(path) as handle:
        names = handle.readline().split()
    if names != COLUMNS:
        raise ValueError(f"{path}: columns {names}, expected {COLUMNS}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(COLUMNS) or len(data) < 2:
        raise ValueError(f"{path}: {data.shape} is not {len(COLUMNS)} columns of samples")
    time, dm, dmb, vdd = data.T
    supply = float(np.median(vdd))
    if not supply > 0:
        raise ValueError(f"{path}: supply of {supply} V")
    if time[-1] <= START:
        raise ValueError(f"{path}: run ends at {time[-1]:.3e} s, before {START:.1e} s")
    return time, dm, dmb, supply


def figures(path):
    """Pattern jitter of dm and dm to dmb skew of one run, in seconds."""
    time, dm, dmb, supply = load(path)
    level = supply / 2
    jitter = crossings.pattern_jitter_pp(time, dm, level, UI, START)
    skew = crossings.skew(time, dm, dmb, level, START)
    return jitter, skew


def worst(paths):
    """The largest jitter and the largest skew over the runs."""
    if not paths:
        raise ValueError("no waveform files given")
    results = [figures(path) for path in paths]
    return max(jitter for jitter, _ in results), max(skew for _, skew in results)


def main(argv):
    try:
        jitter, skew = worst(argv[1:])
    except (OSError, ValueError) as error:
        print(f"error: mux41_post: {error}", file=sys.stderr)
        return 1
    print(f"dm_jitter_pp_ps = {jitter * 1e12:.2f}")
    print(f"dm_skew_ps = {skew * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
