# comp: cost of the offset search

The comp bench took 721 CPU s over five corners in the last sign-off. It now takes 451.5 CPU s
over the five corners with the same 32 seeds, the same search grid and the same printed
figures. Every decision still starts from the precharged operating point and ends in a
simulated latch state.

## 1. Where the Time Went

The following table gives the CPU time of each group of decks at tt before the change (run
before2_tt, with the load of the other helpers at about 10 on 8 cores).

| Decks                      | Decks run | Decisions | CPU s |
|----------------------------|-----------|-----------|-------|
| nominal search             | 1         | 24        | 4.2   |
| history, high and low      | 2         | 24        | 41.6  |
| seed searches              | 32        | 512       | 100.7 |
| decision time              | 4         |           | 6.8   |
| total                      | 39        | 560       | 153.3 |

A search decision cost about 0.19 s and a history decision 1.7 s, because the history's 8 ns
settle runs at the 5 ps step limit (1,966 time points a decision). Loading, expanding and
parsing a deck took under 0.02 s. With `rusage`, seed 1 at tt took 8,309 Newton iterations for
16 decisions, 121 a decision in the operating point (dynamic gmin stepping, after ngspice finds
the first matrix singular at an internal node of a Miller dummy) and 398 in the transient of
154 time points. The transient ran to 0.7 ns, while the slowest decision at 0.1 mV of overdrive (ss_hot)
comes 175 ps after the clock edge.

## 2. Changes

### 2.1 Window Ahead of the Full Search

Each seed is first searched in a window of 1.5 mV either side of the nominal trip point with
6 steps. The window's cell is 3 mV / 2^6, the cell of the former 12 mV search with 8 steps, and
its edges lie on that grid, so a trip point inside the window ends in the same cell as before. A
mode whose decisions all went one way has left the window, and only that mode is searched
again over 6 mV with 8 steps and then over 50 mV with 11 steps, as before. The nominal search
uses the same window with 10 steps (grid of 12 mV / 2^12) and the history search a window of
0.25 mV with 4 steps (grid of 2 mV / 2^6). Seed 15 (offset near 1.7 mV) leaves the window at
every corner, and seed 28 in one mode at ss_hot and ff_hot. A tt corner now takes 436 decisions
instead of 560.

### 2.2 Early Read of a Decision

A decision is read at 0.35 ns instead of 0.7 ns when sp and sn of sa_comp and q and qb all lie
within 10 % of vdd of complementary rails. Otherwise the same decision is run again to 0.7 ns
and read there, and the log says `rerun`. The decision-time decks read at 0.4 ns when both
copies have flipped, and otherwise run to 1 ns. No decision needed the rerun at any corner.
With the first read at 0.25 ns, 8 of 116 decisions at ss_hot needed it and the CPU time did not
fall. A seed deck at tt now takes 131 Newton iterations a decision in the operating
point and 246 in the transient of 85 time points.

### 2.3 Hazards Met

ngspice treats `>` in a `let` line as a redirection, so the settled test in a `let` wrote
files named after its thresholds and gave no value. The decks use `gt`, `lt`, `and` and `not`,
and a unit test keeps `<` and `>` out of every `let` line. A `stop when` breakpoint ended each
transient at the decision in under a third of the time points, but ngspice then prints "tran
simulation interrupted", mostly after a false "Too many iterations without convergence". The
project's log check rejects the first line, so the bench reads early and reruns instead.

### 2.4 Not Done

Several seeds cannot share a deck. ngspice takes one seed option a deck and draws delvtrand
for every expanded instance from it, so a second comparator in a deck gets other draws than its
own seed gives it. The deck startup that sharing would save is also negligible.
`.option noopiter`, `gminsteps=0` and `gminsteps=1` gave the same decisions with no lower CPU
time on a seed deck.
The history's 8 ns settle keeps the 5 ps step limit, because the trip point that follows it is
compared with the nominal search at that limit.

## 3. Comparison at tt

The tolerances were set before the comparison: every offset figure within one search cell
(0.047 mV, 0.003 mV for the nominal offsets), history figures within 0.031 mV, decision times
within 0.5 ps, and seeds and resolution equal. The following table gives every printed figure
at tt from the standalone bench (`python3 bench/comp.py --corner tt FOLDER`, through a wrapper
that logs the CPU time of each deck) before (run before2_tt) and after (run after2_tt), run one
after the other.

| Figure                 | Before      | After       |
|------------------------|-------------|-------------|
| offset_sigma_mv        | 0.648092    | 0.648092    |
| offset_max_mv          | 1.70948     | 1.70948     |
| offset_mean_mv         | -0.235845   | -0.235845   |
| seeds                  | 32          | 32          |
| decision_ps            | 107.881     | 107.881     |
| decision_small_ps      | 125.093     | 125.093     |
| history_mv             | 0.0156273   | 0.0156252   |
| offset_nominal_pu_mv   | 0.00146485  | 0.00146485  |
| offset_mean_pu_mv      | -0.229986   | -0.229986   |
| offset_sigma_pu_mv     | 0.64238     | 0.64238     |
| offset_max_pu_mv       | 1.6626      | 1.6626      |
| decision_pu_ps         | 107.421     | 107.421     |
| decision_small_pu_ps   | 124.407     | 124.407     |
| history_pu_mv          | 0.0156273   | 0.0156252   |
| offset_nominal_pd_mv   | 0.00146485  | 0.00146485  |
| offset_mean_pd_mv      | -0.235845   | -0.235845   |
| offset_sigma_pd_mv     | 0.648092    | 0.648092    |
| offset_max_pd_mv       | 1.70948     | 1.70948     |
| decision_pd_ps         | 107.881     | 107.881     |
| decision_small_pd_ps   | 125.093     | 125.093     |
| history_pd_mv          | 0.0156273   | 0.0156252   |
| resolution_mv          | 0.04688     | 0.04688     |
| cpu_s                  | 153.306     | 88.4197     |

Every figure is unchanged except history, which moved by 2 nV, the rounding of the probe
values that the deck passes through ngspice's variables. The CPU time by group after the
change was 2.7 s nominal, 27.2 s history, 56.3 s seeds and 2.2 s decision time. An earlier
pair at tt gave 159.8 CPU s before (load about 2) and 94.1 CPU s after (load about 10). The
nominal mode that the block measurement calls gave the same offsets and decision time at tt
and ss_cold, with 7.07 and 7.44 CPU s before and 4.18 and 4.48 CPU s after.

## 4. All Corners

The following table gives the figures of the new bench at every corner, run one after another
with `python3 bench/comp.py --corner CORNER FOLDER` through the same wrapper, while other work
loaded the machine to 7 to 11 on 8 cores. The sigma, worst offset and decision times equal the last sign-off's figures as
the datasheet reports them.

| Figure                 | tt          | ss_hot      | ss_cold     | ff_hot      | ff_cold     |
|------------------------|-------------|-------------|-------------|-------------|-------------|
| offset_sigma_mv        | 0.648092    | 0.685199    | 0.669217    | 0.695008    | 0.636839    |
| offset_max_mv          | 1.70948     | 1.75927     | 1.7124      | 1.80323     | 1.6626      |
| offset_mean_mv         | -0.235845   | -0.253423   | -0.225581   | -0.271001   | -0.229986   |
| seeds                  | 32          | 32          | 32          | 32          | 32          |
| decision_ps            | 107.881     | 146.535     | 141.057     | 95.9567     | 84.8545     |
| decision_small_ps      | 125.093     | 175.313     | 165.618     | 115.378     | 96.5444     |
| history_mv             | 0.0156252   | 0.0468751   | 0.0781252   | 0.0156252   | 0.0156252   |
| offset_nominal_pu_mv   | 0.00146485  | 0.00146485  | 0.00146485  | 0.00146485  | 0.00146485  |
| offset_mean_pu_mv      | -0.229986   | -0.253423   | -0.222661   | -0.271001   | -0.228521   |
| offset_sigma_pu_mv     | 0.64238     | 0.685199    | 0.656708    | 0.695008    | 0.636831    |
| offset_max_pu_mv       | 1.6626      | 1.75636     | 1.6626      | 1.80323     | 1.6626      |
| decision_pu_ps         | 107.421     | 146.494     | 140.091     | 95.9567     | 84.4652     |
| decision_small_pu_ps   | 124.407     | 175.086     | 164.234     | 115.378     | 96.0489     |
| history_pu_mv          | 0.0156252   | 0.0468749   | 0.0468749   | 0.0156252   | 0.0156248   |
| offset_nominal_pd_mv   | 0.00146485  | -0.00146485 | -0.00146485 | 0.00146485  | 0.00146485  |
| offset_mean_pd_mv      | -0.235845   | -0.249019   | -0.225581   | -0.243169   | -0.229986   |
| offset_sigma_pd_mv     | 0.648092    | 0.682379    | 0.669217    | 0.657247    | 0.636839    |
| offset_max_pd_mv       | 1.70948     | 1.75927     | 1.7124      | 1.70948     | 1.6626      |
| decision_pd_ps         | 107.881     | 146.535     | 141.057     | 94.7587     | 84.8545     |
| decision_small_pd_ps   | 125.093     | 175.313     | 165.618     | 114.175     | 96.5444     |
| history_pd_mv          | 0.0156252   | 0.0468751   | 0.0781252   | 0.0156252   | 0.0156252   |
| resolution_mv          | 0.04688     | 0.04688     | 0.04688     | 0.04688     | 0.046875    |
| cpu_s                  | 94.0561     | 93.1996     | 94.3828     | 78.4002     | 91.4505     |

The five corners took 451.5 CPU s in all. Both rows pass at every corner (offset_sigma_mv at
most 1.0 mV, decision_small_ps at most 2000 ps). The runs are in build/h_comp (after_CORNER,
before_tt, before2_tt and after2_tt, and for the wrapper runs the CPU time of every deck in the
matching .decks file). The sign-off itself was not run.
