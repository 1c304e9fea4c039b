# ---------------------------------------------------------------------------
# test_prbs.py : PRBS generators and 16:8 stream split
# ---------------------------------------------------------------------------
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import prbs  # noqa: E402


class Prbs7(unittest.TestCase):

    def test_period_and_weight(self):
        bits = prbs.prbs7(3 * 127)
        self.assertTrue(np.array_equal(bits[:127], bits[127:254]))
        self.assertTrue(np.array_equal(bits[:127], bits[254:]))
        self.assertEqual(int(bits[:127].sum()), 64)

        # every nonzero 7-bit state once a period, so no shorter period
        states = {tuple(bits[i:i + 7]) for i in range(127)}
        self.assertEqual(len(states), 127)
        self.assertNotIn((0,) * 7, states)

    def test_first_bits(self):
        # b[n] = b[n-7] ^ b[n-6], with b[-7..-1] = 1 from the all-ones seed:
        #   n = 0..5   both taps in the seed, 1 ^ 1        -> 0 0 0 0 0 0
        #   n = 6      b[0] ^ b[-1] = 0 ^ 1                -> 1
        #   n = 7..11  b[n-7] ^ b[n-6], all from b[0..5]   -> 0 0 0 0 0
        #   n = 12     b[5] ^ b[6]  = 0 ^ 1                -> 1
        #   n = 13     b[6] ^ b[7]  = 1 ^ 0                -> 1
        #   n = 14     b[7] ^ b[8]  = 0 ^ 0                -> 0
        #   n = 15     b[8] ^ b[9]  = 0 ^ 0                -> 0
        expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
        self.assertEqual(prbs.prbs7(16).tolist(), expected)

    def test_seed(self):
        # seed 0b0000001 puts a single 1 at b[-1], the newest bit, which
        # reaches b[5] through the x^6 tap and b[6] through the x^7 tap
        self.assertEqual(prbs.prbs7(8, seed=1).tolist(), [0, 0, 0, 0, 0, 1, 1, 0])
        self.assertFalse(np.array_equal(prbs.prbs7(127, seed=0x55), prbs.prbs7(127)))
        for seed in (0, 1 << 7):
            with self.assertRaises(ValueError):
                prbs.prbs7(8, seed=seed)


class Prbs31(unittest.TestCase):

    def test_first_bits(self):
        # b[n] = b[n-31] ^ b[n-28]: n = 0..27 take both taps from the all-ones
        # seed (28 zeros), n = 28..30 take one tap from b[0..2] (three ones)
        self.assertEqual(prbs.prbs31(31).tolist(), [0] * 28 + [1, 1, 1])

    def test_recurrence(self):
        bits = prbs.prbs31(20000)
        self.assertTrue(np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28]))
        self.assertLess(abs(int(bits.sum()) - 10000), 300)


class Streams(unittest.TestCase):

    def test_lsb_first(self):
        serial = np.zeros(16, dtype=np.uint8)
        serial[[1, 10]] = 1
        streams = prbs.split_streams(serial)
        expected = np.zeros((8, 2), dtype=np.uint8)
        expected[1, 0] = 1   # serial bit 1: word 0, stream 1
        expected[2, 1] = 1   # serial bit 10: word 1, stream 2
        self.assertTrue(np.array_equal(streams, expected))

    def test_round_trip(self):
        serial = prbs.prbs7(8 * 127)
        streams = prbs.split_streams(serial)
        self.assertEqual(streams.shape, (8, 127))
        self.assertTrue(np.array_equal(streams[3], serial[3::8]))
        self.assertTrue(np.array_equal(prbs.join_streams(streams), serial))

    def test_wrong_order_caught(self):
        serial = prbs.prbs7(8 * 127)
        streams = prbs.split_streams(serial)
        msb_first = prbs.join_streams(streams[::-1])
        self.assertGreater(int(np.count_nonzero(msb_first != serial)), 300)

    def test_partial_word(self):
        with self.assertRaises(ValueError):
            prbs.split_streams(np.zeros(12, dtype=np.uint8))


if __name__ == "__main__":
    unittest.main()
