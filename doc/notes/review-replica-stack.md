# Stacked PD replica cannot reach vdd/4

The PD replica was placed under three series copies of the calibrated PU replica, with the node
between them compared with vdd/4. bench/review_replica_bias.sp builds each replica as group 0 of
drv_side (main leg and its two FFE legs, 200 ohm at balance) and sweeps ncode over 0 to 127.
At tt the node stays at 80 to 147 mV against 175 mV for every code, and the stack carries
0.55 mA where 0.875 mA (vdd/800) is needed. The top copy drops 111 mV (202 ohm), but the lowest
copy, whose PMOS source sits near 0.46 V with its gate at 0 V, drops 361 mV (659 ohm). At ss_hot
the node crosses vdd/4 at ncode 8, but only because the stack current is 0.57 mA instead of
0.83 mA, so the PD would be calibrated to 293 ohm instead of 200 ohm.

The fix is one PU copy from vddd, a 400 ohm resistor (times res_scale), and the PD replica to vss,
with the resistor midpoint compared with vdd/2. Each replica then drops vdd/4, as a leg does in
the driver. The midpoint crosses vdd/2 inside the code range, at ncode 24 at tt (PD 197 ohm at
0.87 mA) and at ncode 88 at ss_hot (PD 202 ohm at 0.75 mA).
