# driver: operating points after the parking stage

After the pre-driver's first stage became the parking AOI21, the rl bench at ff_cold took about
9 minutes on its first deck instead of a few seconds. The log showed dynamic and true gmin
stepping and source stepping failing, and the run fell to a transient operating point. The
de-emphasis decks fell to dynamic gmin stepping as well, and the cal bench's driver decks at
ff_cold too.

Cause: the benches' nodesets started every pre-driver node at its logic level, but not the three
new nodes of the stage (n1 between the data and active NMOS, p1 between the data PMOS and the
park-direction PMOS, and up). With those three at their mission levels (0, vdd and 0) the same
rl deck solved its operating point directly, in 2.5 CPU s against 28.5 s with a 1e8 ohm shunt.

Fix: rl.nodesets (used by rl and deemph) and measure.driver_nodesets (measure, cal and bounce)
set n1, p1 and up. rl at ff_cold then gave the same figures as before the stage (8.81 dB, and
8.68 dB with wire loads doubled, `signoff sim signoff/gert.toml rl --corner ff_cold`, 45 CPU s).
