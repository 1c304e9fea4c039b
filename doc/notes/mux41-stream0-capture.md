# mux41: stream 0 dropped words at ss_hot with wire loads doubled

At ss_hot with every wire load doubled, s0 (rank 2 on ph0) dropped words: 20 to 27 wrong bits
on every output of mux41_tb and a closed eye, in the old mux as in the new. Rank 1 captures on
ph3, so only one UI separates its edge from ph0, less dff_ret's 23 ps clock-to-q, while a
flop-to-flop sweep showed that dff_ret needs 70 to 80 ps from clock to clock there. The bench
still printed a positive rank-2 setup margin because its margins did not take off the flop's own
setup time. Clocking s0 through a buffer about 17 ps later gave the right bits but moved s0's
data into the dm window (8.6 ps pp of jitter), so it was dropped. s0 now samples d0 directly on
ph0, which leaves it 250 ps less the input delay of setup and the input delay itself as hold.
The other three streams keep the common rank on ph3. The estimated hold at ff_cold in the lane
is about 49 ps (ser84's clock-to-q after ph0, from clocks_tb and ser84_tb); the lane at every
corner is the check.
