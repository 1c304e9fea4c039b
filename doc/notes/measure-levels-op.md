# measure: settled levels as operating points

The model's settled pad levels (v_trans and v_steady at FFE codes 0 to 8) came from one slowed
transient of 18 holds of 200 ps, 39 to 47 CPU s a corner. The de-emphasis bench showed that
these levels are DC levels and that the transient ones stopped up to 0.14 mV short of settled
(doc/notes/deemph-operating-points.md). bench/measure.py now solves the same 18 states as
operating points with the de-emphasis bench's deck (dm high, pad p high, every release switch
on), one run a state.

At tt (standalone, codes 51 and 47, build/prof/levels) the 18 operating points took 11.5 CPU s
against 39.4 s for the transient in the run of doc/notes/measure-own-results.md. Every level
lies 0.056 to 0.085 mV above the transient's, on the side of the settled value, and the
transition level is 349.612 mV at every code.
