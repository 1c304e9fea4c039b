# rl: operating points of the driver states

The first rl bench at ss_cold set `gminsteps=0` to save time. Source stepping failed on the
code 0 steady states, ngspice went on to its transient operating point, and the run for pad p
low was still iterating after 8 minutes when it was stopped. With ngspice's default gmin stepping every operating point converged, but each took
3 to 6 CPU s and the bench, with three operating points a state (op and two AC runs), took
148 CPU s at tt.

The cause is the driver's floating nodes. A release load whose switches are off and a trim
slot whose enable and data devices are both off have nothing but the 1 Gohm rshunt, and the
internal nodes of those devices leave the first Newton matrix singular.

The bench now writes a `.nodeset` for every pre-driver, leg and slot node from the data state,
the FFE code and the trim codes, with the pads from the leg resistors as a divider. The
operating point then converges without stepping in about 0.2 CPU s, within 3 uV of the
gmin-stepped solution at ss_cold, and a corner takes 13 to 16 CPU s. A solution from a
nodeset that lands in the wrong state is caught by the pad order check.
