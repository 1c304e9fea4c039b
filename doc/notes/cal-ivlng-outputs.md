# cal: ivlng hangs on a wide output vector

The first cal_top sent 36 outputs (clock, select, both probe codes, done, fail, both loaded codes
and the failure cause) to d_cosim under Icarus. ngspice stopped at time 0 with the CPU at 100 %
and no message, with and without the analog blocks. Small modules in build/run/cal/mini showed
the limit: 32 outputs all copying one input ran, 33 hung, and cal_top cut to 32 outputs hung
unless its top bit was held at 0.

cal_top now sends 18 outputs. selb is made by an inverter in the deck, the cause is not sent,
and once the codes are loaded the replica lines carry the loaded codes (the defaults after a
failure), so the bench reads the result from the same lines that drive the replica. cal_done
leaves four cycles after the load, so the code lines have settled when the run stops on it.
