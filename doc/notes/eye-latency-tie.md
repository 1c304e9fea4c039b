# eye: latency picked the next UI on a flat-topped eye

The first cut of `latency` took the first (phase, shift) pair with the best agreement and mean
margin. On the synthetic NRZ waveform of tests/test_eye.py the flat top is wider than one coarse
phase step, so several pairs tie exactly. When the eye centre sat at 0.95 UI, the tie that came
first in the search was phase 1/32 of the next shift, and `latency` returned one UI too many.
The fix takes the middle of all tied positions, counted in UI from t_start, and returns its whole
part. `test_exact` covers eye centres at 0.05, 0.5 and 0.95 UI past delays of 0, 1, 23 and 40 UI.
Note that latency_ui counts to the eye centre, not to the start of the edge.
