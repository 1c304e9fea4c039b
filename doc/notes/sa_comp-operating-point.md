# sa_comp: operating point without gmin stepping

Every operating point of sa_comp went through dynamic gmin stepping. ngspice's first Newton
solve from zero did not converge, and its log often named a Miller dummy's internal node
(xcomp.nnc#di, nnd#di, nna#t) as the singular one. The open find took this to mean that the
dummies' internal nodes have no DC path. The runs below show that the start point is the cause,
and the dummies are only where it shows. All figures are from the schematic.

## 1. Cause

The runs are single decks of one comparator (build/run/gmin, commit 544a6ce), each a decision
transient of comp's fixture at tt, 0.75 vdd of common mode and 0.1 mV of input, with `.ic` on
q and qb. Counting "Starting dynamic gmin" lines gave the following.

| Deck       | Change to sa_comp                                      | gmin stepping |
|------------|--------------------------------------------------------|---------------|
| t_base     | none                                                   | yes           |
| t_nodummy  | Nna to Nnd removed                                     | yes           |
| t_nsrest   | nodesets on every node except the preamps              | yes, nnd#di   |
| t_nspre    | nodesets on the preamp nodes only                      | yes, nqn1#t   |
| t_nsall    | nodesets on every node of the cell                     | no            |

The comparator without any dummy still needed gmin stepping, and `.option itl1=1000` did not
help. From zero, a dummy has its gate and both of its source and drain at the same potential and
carries no current, so its internal nodes hang on a channel that is off. Once the preamp outputs
start near their levels the dummies conduct in weak inversion, and at the solution their internal
nodes sit on the output to within 1e-11 V. A single dummy alone, on or off, solved with no gmin
stepping. The dummies were therefore left as drawn, source and drain on the output that moves
with their gate, as a layout ties them.

## 2. Fix

sa_comp now carries nodesets at its precharge levels with en high, written as fractions of vdd.
t1, the common source of the first pair, follows the input common mode (0.48 vdd at 0.75 vdd
of input, 0.23 vdd at vdd/2 at tt), and a nodeset there sent the vdd/2 case back to gmin
stepping at a dummy node. It is left free. With the rest, the decision deck converged with no
gmin stepping at all five corners, at both common modes (0.75 vdd and vdd/2) and with `.ic` or
`.nodeset` on q and qb (sweep.sh in build/run/gmin, 20 decks). The transient benches still set
q and qb themselves.

## 3. What Still Steps

Over the five corners of comp (build/run/comp_new/C), 201 of 202 decks logged no gmin stepping.
The exceptions are the two history decks at tt, where the input starts 20 mV from the probe and
the preamps sit far from the balanced nodesets. history_low stepped at its first operating
point, and both decks started dynamic gmin stepping inside a transient near the probe's clock
edge (one to three times a deck). Before the change every comp deck stepped (build/run/comp_base).

The cal bench's decks still step (build/run/cal_new/ss_cold: every levels, trip and search deck).
There the comparator's inputs come from the replica, whose nodes start from zero, and its
operating points also start from a code far from balance. cal_power_tb steps for the same
reason and printed the same supply currents as before to four digits (build/run/power_new
against build/run/power_base, tt and ss_cold).

cal's driver deck carries sa_comp with every port on ground, only to draw its mismatch. The
nodesets do not fit that instance, and at ss_cold 2 of 32 driver decks (seed 1987) now step,
where none did before. The rerun of one took 2.6 CPU s against 0.3 s (build/run/drvtime), and
the impedances were equal to 0.001 ohm.
