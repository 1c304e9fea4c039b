# ---------------------------------------------------------------------------
# prbs.py : PRBS generators and the 16:8 stream split
# ---------------------------------------------------------------------------
"""Bits are numpy uint8 arrays of 0 and 1, first bit sent first."""
import numpy as np

# ---------------------------------------------------------------------------
# Generators
# ---------------------------------------------------------------------------

PRBS7 = (7, 6)      # x^7 + x^6 + 1
PRBS31 = (31, 28)   # x^31 + x^28 + 1


def lfsr(taps, count, seed=None):
    """Fibonacci LFSR with b[n] = b[n - long] ^ b[n - short].

    The register holds the last `long` bits, bit 0 the newest, and every
    step shifts the feedback bit in and sends it, as in
    prbs <= {prbs[5:0], prbs[6] ^ prbs[5]} with the new bit as the output.
    The seed sets the register (all ones by default).
    """
    long, short = taps
    if seed is None:
        seed = (1 << long) - 1
    if not 0 < seed < (1 << long):
        raise ValueError(f"seed {seed:#x} must be a nonzero {long}-bit value")
    if count < 0:
        raise ValueError("bit count must not be negative")

    # seed bits, oldest first, ahead of the output
    history = np.array([(seed >> (long - 1 - i)) & 1 for i in range(long)],
                       dtype=np.uint8)
    bits = np.concatenate([history, np.zeros(count, dtype=np.uint8)])

    # The recurrence reaches back at least `short` bits, so each block of
    # `short` new bits depends only on bits already known.
    for start in range(long, long + count, short):
        stop = min(start + short, long + count)
        bits[start:stop] = bits[start - long:stop - long] ^ bits[start - short:stop - short]
    return bits[long:]


def prbs7(count, seed=None):
    return lfsr(PRBS7, count, seed)


def prbs31(count, seed=None):
    return lfsr(PRBS31, count, seed)


# ---------------------------------------------------------------------------
# 16:8 serialiser streams
# ---------------------------------------------------------------------------

STREAMS = 8


def split_streams(bits, streams=STREAMS):
    """Serial bits to parallel streams, LSB first: stream j holds bits j, j+8, ..."""
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.ndim != 1 or len(bits) % streams:
        raise ValueError(f"{len(bits)} bits do not fill whole {streams}-bit words")
    return bits.reshape(-1, streams).T.copy()


def join_streams(streams):
    """Parallel streams back to serial bits, stream 0 first in every word."""
    streams = np.asarray(streams, dtype=np.uint8)
    if streams.ndim != 2:
        raise ValueError("streams must be a 2-D array, one row a stream")
    return streams.T.reshape(-1).copy()
