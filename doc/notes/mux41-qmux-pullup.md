# qmux: weak PMOS stack at ss_hot

With 3-fin devices in all six stack positions, bench/mux41_tb.sp passed at tt but gave 2
mismatches on every output at ss_hot (bits 73 and 106, an isolated 0 after a run of 1s). The
three-high PMOS stack pulled x up by only 0.5 V in the 62 ps window, so the bit never reached
the output. The PMOS stack was resized to 4 fins (data) and 6 fins (both clock devices), and
the NMOS stack to 3 and 4 fins. The data device stays smallest to keep the load on the rank-2
flop output near 1 fF. After the change ss_hot showed no mismatch and the zero-error sampling
span of dm covered about 40 of the 62.5 ps.
