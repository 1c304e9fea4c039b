# deemph: time step and supply of the level runs

The first level runs fed vddd through the package's 0.5 ohm with no decoupling. At tt the
code 0 run stopped with "timestep too small" at vddd 778 ps in. The levels are DC, so the
bench now uses an ideal vddd, as the block measurements do. The package resistance would
lower both levels of a code by a few mV in nearly the same proportion, which is an estimate
that was not run.

With an ideal vddd and a 5 ps largest step, the ff_cold code 0 run stopped with "timestep too
small" at the first data edge (72.5 ps, node dm), while tt, ss_hot, ss_cold and ff_hot passed.
3 ps, 2 ps and 1 ps all passed at ff_cold. The bench uses 2 ps, as the lane does, at about
11 CPU s a code.

A 150 ps bit left up to 14 mV of drift in the last 20 ps at ss_hot. The bench holds each bit
for 200 ps, where the worst drift over the window is 0.005 mV.
