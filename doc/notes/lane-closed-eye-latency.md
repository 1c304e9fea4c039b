# lane: no error count for a closed eye (DR24)

The lane's latency search stopped the run when no shift matched 90 % of the sent bits, so a
closed eye printed no error count and no eye at all. That happened at ss_hot with every wire
load doubled. bench/eye.py now has best_latency, which returns the best shift and the share of
bits that agree there, and the lane prints errors, latency_match and the negative eye height at
that shift. A waveform that is too short, garbled or missing still fails, and an open eye that
matches as well two UI away is still reported as ambiguous. tests/test_eye.py holds a
closed-eye case (a second post-cursor larger than the margin, a quarter of the bits wrong) and
checks the shift, the exact error count and the negative height.
