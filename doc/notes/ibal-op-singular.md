# ibal: singular matrix at the operating point

The bench op runs reported "singular matrix: check node dp" on some code settings, and
run_deck.sh counted the run as failed, although gmin stepping then converged.

Cause: when a pattern is idle, the nodes between its switch, resistors and open code switches
are held only by device leakage, and the first Newton step of the op is nearly singular.

Fix: the bench sets rshunt=1e12 and noopiter, so every node has a 1 Tohm shunt and the op starts
from gmin stepping. The block is unchanged. The warning no longer appears at any of the five
corners.

Shown by bench/ibal_tb.sp at tt.
