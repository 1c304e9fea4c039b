# cal: d_cosim time reversals on clk1

With the smooth clk1 the search logs carry lines such as "Error: time reversal
(3.7272e-08->3.726365e-08) in Icarus Shim VPI!", 2 to 9 of them a run at tt, all 0.27 to 0.32 ns
after a rising clk1 crossing. The shim runs Icarus to the end of every analog step. When a step
that crossed the bridge threshold is cut back, the clock edge reaches Icarus up to 12 ps after
the time it belongs to. Raising the bridge delay to 150 ps made the reversals 140 ps long and
stopped the search, so the delay stays at 20 ps. A PULSE clock gave none, at three times the CPU.

The RTL reads the comparator two flops after a clock edge and changes codes on the edge, so an
edge a few ps late changes nothing that the bench measures. The same seed gave the same codes
with and without reversals. The bench lets reversals up to 25 ps through, fails on a larger one
and prints their count and largest size (cosim_reversals, cosim_reversal_ps).
