# qmux: selection node too slow to settle (DR20)

qmux drove its shared node x from four clocked inverters with 3-high stacks, each on for one
62.5 ps window. x took 22 ps (20-80 %) to swing at tt and 34 ps at ss_hot, so it never settled
inside a UI and each edge started from a level that depended on the bits before it. The pattern
jitter at dm reached 13.6 ps pp at tt and 22.3 ps at ss_hot in the first lane, and it caused the
two errors at ss_hot. bench/mux41_tb.sp on the old mux, rerun here with 128 PRBS7 bits, gave
6.9 ps pp at tt, 15.9 ps at ss_hot and 44.8 ps at ss_hot with wire loads doubled.

The window pulses are now decoded once in a leaf of their own, spice/qwin.sp (wb_k a NAND2 of
ph_k and phb_k+1, w_k a NOR2 of the complements, so both open on the same phase crossing), and
shared by the three muxes. Each input drives its selection node through a static inverter and a
transmission gate on its window, so the node sees a 2-high path whose middle is always driven.
A clocked inverter's floating stack node had kept the level of the bit four UI earlier and
moved the edge by about 2 ps. mux41_tb now gives 0.5 ps pp at tt, ss_hot and ss_cold, and
0.7 ps at ss_hot with wire loads doubled.
