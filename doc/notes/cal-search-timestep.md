# cal: search transient stopped at the first decision

The first search decks ended with "timestep too small" 50 to 100 ps after the first rise of the
comparator clock, with the project's sa_comp and with a small StrongARM stand-in alike, and the
same happened without any d_cosim part once the replica fed the comparator (decks in
build/run/cal/try/search_1101). Tighter reltol, gear, KLU, gmin and itl4 did not help. The last
accepted step before the failure was 21 ps long, and in it the latch node xp fell 0.46 V.

The step control did not hold the step through the latch's regeneration. The 0.15 fF wire loads
are the only linear capacitors on those nodes, and their charge is far below the default chgtol
of 1e-14 C, so they never limit the step. It was not checked whether the BSIM-CMG devices add a
truncation error of their own. With `.option chgtol=1e-18` the same deck ran to the end and
found the codes it found with a 5 ps step limit.

Two changes then cut the CPU of a search from 202 s to 16 s at tt with the same codes: d_cosim
lowers trtol to 1 for the whole circuit, which the deck sets back to 7 with `pre_set xtrtol=7`,
and clk1 became a smooth tanh source with 32 ps edges, because each breakpoint of a PULSE source
restarted the step at both edges of every cycle.

Seed 2311 at ss_hot still ended with a time step too small 150 ps into a decision at 204.7 ns,
with steps of about 8 ps. The same deck with gear integration, and with a 20 ps step limit, ran
to the end with the same codes (pcode 100, ncode 107), gear in 15,600 time points against about
5,000 for a usual run. The bench reruns a failed search once with gear and prints how many
seeds needed it (gear_reruns).
