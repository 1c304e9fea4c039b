# comp: source impedances and undecided reads

Two faults of the comp bench and of cal's readings of the comparator were repaired together
with sa_comp's operating point (doc/notes/sa_comp-operating-point.md). All figures are from the
schematic.

## 1. Source Impedances

bench/comp.py drove inp through 1 kohm and inn through 5 kohm times res_scale, the ladder of an
early replica. The replica's ladder units are now 1 kohm, and both of its outputs pass an 8-fin
transmission gate. The switch alone measured 2.1 kohm at tt and vdd/2, 1.5 kohm at 0.75 vdd,
4.3 kohm at ss_cold and vdd/2 and 1.2 kohm at ff_hot (DC operating points in build/run/gmin,
tg.sp), so a fixed resistor could not stand for it.

The fixture now holds the replica's own switch (nmos_rvt and pmos_rvt, 8 fins, gates on the
rails) in front of each input. Behind the inp switch sits 300 ohm, Rref and the replica side in
parallel at balance. Behind the inn switch sits the ladder tap's resistance, 4 kohm times
f(1 - f) times res_scale at f of vdd (750 ohm at 0.75 vdd, 1 kohm at vdd/2 before res_scale),
which the search deck sets again for each common mode.

## 2. Undecided Reads

The SR latch behind the StrongARM holds its state while sp and sn both sit low. Every search
decision starts with q low, so a StrongARM that never resolves left q low and qb high, which the
reader took as a clean low decision. Only a high read proved that the comparator had decided.
In cal's trip runs the same held, and in the closed loop zcal reads q and qb alone, so an
undecided comparator repeated the previous decision there.

Every decision line of comp's search decks and cal's trip decks now carries sp and sn at the
read beside q and qb. A decision counts as high only with q and sp high and qb and sn low, and
as low only with the mirror image, otherwise the bench fails with "undecided". The closed loop
writes cmp_clk, sp, sn, q and qb to decisions.txt, and every decision is checked the same way
20 ps before the comparator clock falls, when zcal has taken it. Recorded logs with one undecided
decision that looks low and one that looks high are in tests/cases (comp_undecided_low.log,
comp_undecided_high.log, cal_trip_undecided_low.log, cal_trip_undecided_high.log).

A trip run of cal that stops on a time step too small now fails with the seed, the side, the
run and the trip source of the stopped decision, which the deck echoes as `probe` before each
transient. No trip run stopped in the runs below.

## 3. Figures

The following table gives comp's figures before (commit 544a6ce, build/run/comp_base/C) and
after (build/run/comp_new/C) the source change and sa_comp's nodesets, from
`python3 bench/comp.py --corner C FOLDER`. Offsets are in mV and times in ps.

| Figure             | tt              | ss_cold         | ss_hot          | ff_cold         | ff_hot          |
|--------------------|-----------------|-----------------|-----------------|-----------------|-----------------|
| offset_sigma_mv    | 0.648 / 0.648   | 0.670 / 0.670   | 0.686 / 0.686   | 0.636 / 0.636   | 0.694 / 0.696   |
| offset_max_mv      | 1.709 / 1.712   | 1.709 / 1.712   | 1.759 / 1.759   | 1.663 / 1.663   | 1.803 / 1.803   |
| offset_mean_mv     | -0.236 / -0.237 | -0.224 / -0.229 | -0.255 / -0.255 | -0.231 / -0.231 | -0.270 / -0.273 |
| decision_ps        | 112.2 / 112.2   | 147.0 / 147.0   | 152.5 / 152.6   | 88.0 / 88.0     | 98.9 / 98.9     |
| decision_small_ps  | 129.3 / 129.5   | 171.7 / 171.7   | 181.1 / 181.2   | 99.7 / 99.8     | 118.2 / 118.2   |
| history_mv         | 0.016 / 0.016   | 0.078 / 0.047   | 0.047 / 0.016   | 0.016 / 0.016   | 0.016 / 0.016   |
| cpu_s              | 46.1 / 42.4     | 47.6 / 45.8     | 43.1 / 36.7     | 50.0 / 38.4     | 50.0 / 38.8     |

comp_offset (at most 1.0 mV) and comp_decision (at most 2000 ps) are met at every corner before
and after. The offsets moved by less than one search cell (0.047 mV), the nominal offsets by one
cell of the nominal search (0.003 mV, tt and ss_cold at vdd/2 changed sign at 0.0015 mV), and
the decision times by under 0.1 ps. The history fell by one cell of its search (0.031 mV) at
ss_cold and ss_hot. That came from the sources: the nodesets alone, with the old 1 kohm and
5 kohm fixture, gave every figure at ss_cold and ss_hot exactly as before (build/run/comp_nsonly,
commit 544a6ce with the new spice/sa_comp.sp). `signoff sim signoff/gert.toml comp --corner tt`
printed the same tt figures and both rows met (build/signoff/gert.sim.comp). The runs before used one job and the runs after two, so cpu_s compares only
roughly.
