# sa_comp: last input remembered through the preamps

The search in bench/comp.py started every decision from the operating point, so it could
not see how far the comparator still lagged the previous probe. A deck with one decision at
20 mV above the probe, the probe change as that clock falls and 8 ns of clock low (zcal's
settle) before the real decision, put the trip point 0.72 mV below the operating-point
search at ss_cold and vdd/2. At that moment the input pair still saw 0.28 mV of the old
step, and the second preamp 22 mV, which is 0.74 mV at the input.

The cause is Miller capacitance. The gate to drain charge of the 5120-fin first pair, times
its gain, loads the 1 kohm and 5 kohm sources, and the 2048-fin second pair loads the first
preamp's 4 kohm loads the same way. An AC run at ss_cold put the input pole at 110 MHz and
the chain to the StrongARM at 64 MHz.

Dummy devices with drain and source tied to the output that moves with their gate (3072
fins on the first pair, 1024 on the second) cancel most of that charge, and the kickback
capacitors went from 100 fF to 50 fF. The chain now reaches 180 MHz at ss_cold with no
peaking (larger dummies peak by 10 to 30 %). The same deck moves the trip point by
+0.067 mV and -0.032 mV at ss_cold and vdd/2 and by at most 0.032 mV at ss_hot and
3 vdd/4, and the bench now prints this as history_mv. Doubling the preamp currents instead raised the chain
only to 87 MHz.
