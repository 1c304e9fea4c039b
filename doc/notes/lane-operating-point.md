# Lane operating point fails under KLU

The first lane run at tt converged its operating point only by source stepping, after 44 s of
failed gmin stepping. After the codes were moved to their first-cut values (FFE code 8, pcode 37,
ncode 40, ibal 3/0/4/1) and KLU was switched on, the operating point failed outright with
"Transient op failed, timestep too small" and the run stopped. The same deck with the default
sparse solver still converged by source stepping, again after gmin stepping failed.

The cause is the held nodes of the dynamic flops and the release-load devices, which leave the
DC matrix close to singular (the ser84 and driver notes describe the same). KLU was wanted
because it cuts the factor time of the 8,000-equation lane to a third.

The lane now starts from rest with `uic`: vddd and the package node start at vdd, every other
node at 0 V, with the dividers held in reset. The clocks run for two 4 GHz cycles in reset and
the data path fills before the first word, and no bit is compared until two tank time constants
after the first bit reaches the far end. A 3 ns run at tt showed ck2 rising on the first ph0 edge
after reset and the vddd current steady within the first nanosecond.
