# mux41: operating point fails with dynamic flops

The transient operating point of bench/mux41_tb.sp failed at tt ("gmin stepping failed",
"source stepping failed", every node NaN) with the first mux41 netlist. The held nodes of the
C2MOS dff_ret (m and s while their clock device is off) have no DC path, and neither has the
qmux node x while no window is on. Starting the bench phases in their running state, so that
one qmux window is on at t = 0, did not help on its own. A 10 Gohm rshunt on every node fixed
tt, but the operating point still failed at ss_hot. The bench now carries `.option rshunt=1e9`,
the value bench/ser84_tb.sp uses for the same flop, and its operating point converges at tt,
ss_hot, ss_cold and ff_cold. Starting the transient with `uic` instead also worked at all five
corners.
