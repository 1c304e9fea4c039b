# Driver bench: operating points at ff_cold

bench/driver_tb.sp at ff_cold (first-cut 14-fin and 28-fin release loads, `bench/run_deck.sh
bench/driver_tb.sp ff_cold`) did not stop in the run made here. It ended with every figure, but
every one of its 136 operating points (128 codes of the sweep, six de-emphasis states, the
transient's own) went through dynamic gmin stepping, and 48 of them converged only by source
stepping after both gmin methods had failed. The run took about 30 CPU minutes (25 by its
116th point), while the note on the driver's operating points gives about 11 minutes at tt. With no fallback left on a third of its points, a small change in the deck or the
models can end the run, so the bench has no margin at this corner.

The log repeats singular-matrix warnings at the internal drain and source nodes of the
release-load devices (Ncap0 and Ncap1 of every pre-driver). Those devices have drain and source
on one node, and a single pre-driver with its loads shows the same warnings at ff_cold in an
operating point of its own, with either switch state. The global 100 Mohm rshunt does not reach
these internal nodes.

The following attempts were run at ff_cold and none is kept:

| Attempt | Result |
|---------|--------|
| Code sweep as one DC sweep of a decoded code source, global rshunt kept | Every point still fell into gmin stepping |
| The same without the global rshunt, with 1 Gohm shunts on the trim slot nodes, nodesets at the pre-driver nodes, vntol 1e-5 and abstol 1e-10, and every release switch on in DC | The 128-point sweep converged from point to point in about a minute, with the impedance within 0.3 % of the old loop. The first de-emphasis point then failed at ff_cold (timestep too small in the transient operating point), and at tt the second fell through to the transient operating point |
| De-emphasis states as a nested DC sweep, with and without the nodesets | Failed at the third or fourth FFE state |
| De-emphasis as a transient through the six FFE states from the code-0 operating point, no rshunt | Converged at ff_cold. The transient's operating point failed at tt |
| Code sweep as in the second row, then the 100 Mohm rshunt set by the `option` command for the old de-emphasis points and the transient | The six de-emphasis points converged at tt and the transient's operating point failed there. At ff_cold the third de-emphasis point fell through to the transient operating point |

The bench is therefore unchanged. With the settled 12-fin and 23-fin release loads it ran to
the end at ff_cold again (build/run/release/driver_orig/ff_cold, schematic), with 41 of its 136
points converged by source stepping. It printed 50.2 and 50.1 ohm at code 7, 6.06 dB of
de-emphasis at FFE code 8, a pad spread of 5.79 ps, at most 0.95 ps between the gates of a
group, rise within 9.2 % of fall and an 11.3 ps pad rise (10.5 ps fall). A fast and robust driver
bench needs release-load devices whose operating point is not singular, which is a pre-driver
change that the lane and every block bench would see, and it has not been tried.
