# chan_rn: FIR history shift

The 1e6-bit PRBS31 run first took 5.2 s, most of it in shifting the FIR's bit history by one
place every bit. The history is now a ring buffer written twice, so a tap window is always one
contiguous slice, and the run takes 2.4 s.
