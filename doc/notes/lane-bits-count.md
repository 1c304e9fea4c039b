# lane: the bit count is the count compared

The lane printed lane.bits as the count that it asked the compare to make (254), whatever the
compare did, so prbs_bits could fail only if the whole routine stopped. The compare in
bench/eye.py now decides only the bits that were sent and whose sampling time lies on the
waveform, and returns the number that it decided. A run that ends early, or a pattern shorter
than the window, therefore prints fewer than 254 bits and fails prbs_bits with the figure. A
window in which no bit can be decided still stops the bench.

The energy per bit and the new vddd peak to peak (lane.vddd_pp_mv) use the same count. Both are
taken over the compared bits timed at the transmitter's pads, which is the far-end sampling time
of each bit less the 1.21 ns flight.

The following table gives the unit tests that cover the change (tests/test_eye.py,
tests/test_lane.py).

| Test                                            | Case                                       |
|-------------------------------------------------|--------------------------------------------|
| test_short_run_counts_only_the_bits_compared    | waveform ends 100 bits into the window     |
| test_short_pattern_counts_only_the_bits_sent    | 200 of the 254 bits sent                   |
| test_nothing_to_compare_fails                   | no bit on the waveform, or none sent       |
| PeakToPeak (five tests)                         | known sine, factor of 2, window, bad input |
| PadWindow (three tests)                         | window from latency, phase and bit count   |

The five lanes on commit 9616890 compared 254 bits each, as before.
