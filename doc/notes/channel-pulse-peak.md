# Channel: peak time of a flat-topped pulse

The known-answer case of tests/test_channel.py first fed a pure 1 ns delay through the inverse
FFT and checked the peak time of the result against the pulse centre plus 1 ns. It failed by
25 ps. The 62.5 ps pulse with 10 ps edges has a 52.5 ps flat top, so the largest sample sits
wherever the rounding ripple of the FFT puts it and the peak time is not defined. The case now
takes the centre and width from the 50 % crossings of the delayed pulse. The peak-time check
stays on the channel's own pulse response, which is rounded by the loss and has a sharp maximum
(ngspice transient against the inverse FFT of the AC S21, 0.35 ps apart).
