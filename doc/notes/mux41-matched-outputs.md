# qmux: unlike paths to dm and dmb (DR21)

dm came from an inverter chain and dmb from a pass gate that stood in for one inverter, so the
two switched 3 ps apart at tt and 5 to 6 ps apart at ss_hot (3.5 and 5.2 ps in mux41_tb with the
old mux). y and yb now have their own selection nodes and buffer chains, identical device for
device, fed from the true and the buffered complement of each stream. mux41_tb gives 0.8 to
0.9 ps of skew at tt, ss_hot and ss_cold. In the lane the skew is larger, because dm and dmb
there see the rise and fall of the whole chain (see the README's results).
