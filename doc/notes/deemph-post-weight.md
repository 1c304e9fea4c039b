# deemph: post legs lose weight on a steady bit

The FFE legs were graded for 1.0 dB a code and 8 dB at code 8. The deemph bench gives 6.20 dB
at code 8 at ff_cold, 6.71 dB at ff_hot, 6.97 dB at tt, 7.40 dB at ss_cold and 7.55 dB at
ss_hot, with steps of 0.75 to 0.97 dB (schematic, `python3 bench/deemph.py --corner CORNER
FOLDER`). The rows hold at every corner, with 0.2 dB to spare at ff_cold.

An operating point of both code 8 states at the replica's codes shows the cause. The legs are
calibrated where they drop vdd/4. On a steady bit the post legs of the high side pull down
across about 0.46 V, their NMOS approaches saturation, and each post leg is 21 to 35 % more
resistive than on a transition bit at ff_cold, against 4 to 7 % for the main legs. At ss_hot
the figures are 6 to 9 % and 2 to 3 %. The FET is 64 % of a leg's resistance at ff_cold and
42 % at ss_hot, where the resistor is 1.44 times larger, so the fast corner compresses most.
The leg figures come from an operating point of the rl decks of both states, with each leg's
current taken from its resistor's drop (build/run/rl/legs.py, a working script outside the
project).

No size was changed. Raising every post weight by about 10 % would lift ff_cold near 6.8 dB
and ss_hot near 8.3 dB with steps near 1.05 dB there, but it moves the impedance calibration
and the return loss, whose worst figure is 8.68 dB at ff_cold with wire loads doubled.
