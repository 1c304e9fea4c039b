# flow: first-cut port constraints

The first SDC gave the register bus and the word 300 ps of input delay and reg_rdata 300 ps of
output delay. reg_rdata decodes reg_addr without a flop, so the read path lies between two
ports. In the first flow run (regular-VT cells) it missed setup by up to 9.7 ps at the slow
corner after clock tree synthesis, with 400 ps left for seven levels of logic and the two port
buffers. Both port delays are now 200 ps, a fifth of the clk1 period at each end, which leaves
600 ps for the decode. The bench run on the final tree shows no failing path on the bus.

The same SDC left por_n without an input delay, which OpenSTA's check_setup reported on the
routed netlist of the second run. por_n is still a false path into the reset synchroniser, and
it now has an input delay of 0 on clk1 so that every input is constrained.
