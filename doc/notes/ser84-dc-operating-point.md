# dff_ret operating point fails at ss_cold

The first dff_ret check at ss_cold stopped before the transient began. ngspice reported
"Transient op failed, timestep too small" after gmin and source stepping had both failed, with NaN on
every node of the flop. The same deck ran at tt, ss_hot and ff_cold.

The flop is a dynamic C2MOS master-slave, so at DC one latch always holds its node through two off
devices. At 0 C on the slow models the off leakage of an rvt fin is so small that the held node (the
slave node s with the clock low) is almost unconnected, and it drives the high-gain output inverter.
The OSDI BSIM-CMG devices take no gmin, so `.option gmin` and gmin stepping do not help, and
`.option rshunt=1e12` is still too weak. A single inverter, a series stack and the master latch alone
all converge at the same corner. The failure needs the held node and the inverter behind it.

The fix is `.option rshunt=1e9` in every deck that contains dff_ret (bench/ser84_tb.sp carries it).
It puts 1 Gohm from every node to ground, which moves a 0.5 fF held node by less than 1 mV over a
250 ps hold, and the operating point then converges at ss_cold. The flop was left dynamic because a
static slave and master would need four to eight more devices in each of the flops of ser84 and
mux41. Shown by a dff_ret quick-check deck at ss_cold and by bench/ser84_tb.sp at ss_cold.
