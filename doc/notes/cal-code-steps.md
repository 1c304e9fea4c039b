# cal: driver conductance steps against the code

The cal bench sweeps every pcode and ncode on the driver without mismatch (measure_impedance) and
prints the largest conductance step over the mean step (rep_step_ratio, the code_step row, 1.5
or less) and over the local slope of a cubic fit (rep_step_local_ratio). In the design the
largest step is 2.55 (ss_hot) to 3.10 (ff_cold) mean steps, so the row stays in
signoff/pending. Two attempts on a copy met it in the sweep at every corner, but neither is in
the design yet (section 4).

## 1. Cause

In the design every trim fin of a leg sits beside its base FET, behind the one leg resistor.
The conductance that a trim fin adds then falls as the leg gets stronger, so the steps shrink
toward high codes: near code 0 a step was about 2.3 mean steps and near code 120 about 0.35. At
tt the largest step was 2.97 mean steps (1.73 against the local slope), and 2.55 (ss_hot) to
3.10 (ff_cold) over the corners. The largest was the carry from code 15 to 16 (2.96 mean steps
on the PU side at tt, 2.51 on the PD side), where bit 4, spread over every leg, replaces bits 3
to 0, which sit on single main legs.

Spreading bits 3 to 0 over every group would have removed the carry but not the compression,
which alone leaves about 2.3 mean steps at the low end. No attempt was made with it for that
reason. With a resistor in every slot the carry goes away as well, because a slot's conductance
no longer depends on the leg it sits in.

## 2. Attempts on a copy

Both attempts were made on a copy of the work tree (build/run/codestep/tree, at commit 56b54b3, before the parking stage) and neither is in the design. They were sized from the conductance of one fin in triode at a 70 mV drop (ngspice
operating points at every corner), so that pcode lands near 12 at ff_cold and near 112 at
ss_hot. The code-sweep figures below come from the cal bench's sweep alone (measure_replica and
measure_impedance as cal calls them, no mismatch, build/run/codestep/work/a1_CORNER and
a1b_CORNER, schematic). The following table gives rep_step_ratio and rep_step_local_ratio.

| Attempt | Change | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---------|--------|----|--------|---------|--------|---------|
| none    | one leg resistor, trim beside the base FET | 2.965, 1.731 | 2.552, 1.558 | 2.879, 1.672 | 2.849, 1.709 | 3.101, 1.802 |
| 1       | a resistor in every slot, whole unit cells, enable at the rail | 1.012, 1.002 | 1.020, 1.011 | 1.019, 1.014 | 1.009, 1.009 | 1.031, 1.031 |
| 2       | as 1, data FET at the rail and enable at the slot node | 1.012, 1.002 | 1.020, 1.003 | 1.019, 1.003 | 1.009, 1.001 | 1.008, 1.001 |

Attempt 1 brought the sweep under 1.5 at every corner, and rl, deemph and release met their rows
at tt and ss_hot (signoff sim, schematic). At ff_cold the deemph bench stopped: at FFE code 7 the pad level moved 0.139 mV in
the last 20 ps of a 200 ps bit, against 0.1 mV. The moving nodes were the middle nodes of
disabled PU slots on the low pad, which rose about 0.1 V in 45 ps. With the enable off, such a
node charges only through the data PMOS, whose gate drive is just the slot node's level (about
0.28 V). The current reached the pad through the slot resistor. Before the change the same node
fed the leg node, which the base FET holds. In attempt 2 the data FET sits at the rail, so a
disabled slot's middle node returns to the rail at every data edge and the off enable stands
between it and the pad. The deemph bench at ff_cold then gave 7.24 dB at code 8 with a largest
step of 0.94 dB (`python3 bench/deemph.py --corner ff_cold`, schematic).

## 3. Attempt 2 on the Other Rows

The following table gives the other driver rows with attempt 2 next to the figures before the
change (datasheet, section 4, before the parking stage), from `signoff sim signoff/gert.toml BENCH --corner CORNER`
(schematic, build/run/codestep/tree).

| Row (limit)                               | tt, before | tt    | ss_hot, before | ss_hot | ff_cold, before | ff_cold |
|-------------------------------------------|------------|-------|----------------|--------|-----------------|---------|
| Return loss (8 dB or more)                | 9.17       | 10.42 | 9.39           | 9.02   | 8.81            | 11.05   |
| Return loss, wire loads doubled           | 9.06       | 10.24 | 9.31           | 8.89   | 8.68            | 10.98   |
| De-emphasis at code 8 (6 dB or more)      | 6.97       | 7.38  | 7.55           | 7.54   | 6.20            | 7.24    |
| Largest de-emphasis step (1.2 dB or less) | 0.914      | 0.935 | 0.971          | 0.965  | 0.823           | 0.936   |
| Release spread (4 to 12.5 ps)             | 8.52       | 8.71  | 10.42          | 10.40  | 7.01            | 7.24    |
| Least release gap (1 ps or more)          | 2.36       | 2.55  | 3.07           | 3.18   | 1.94            | 2.18    |

Each leg's gate carries 5 to 11 % fewer fins than before (main leg of group 0: 295 against
332), so the pre-drivers see a lighter load.

At ff_cold the full cal bench stopped at seed 1327. The driver's DC run with pad p low, at the
pcode 13 and ncode 15 that the search found, reached no operating point with KLU or with the
default solver (gmin and source stepping failed, and the singular nodes named were pre-driver
release-load nodes). Four of the driver runs before it had needed the default-solver fallback
after about 4 minutes of KLU. cal's driver deck shunts the trim slots' middle nodes with
measure.slot_shunts, which takes the node and its rail from each enable line and picks vddd only
when that line's source is vddd. With the enable at the slot node the pull-up middle nodes are
now shunted to ground. With those shunts moved to vddd the same deck solved with the default
solver (build/run/codestep/work/seed_ffc_1327/v2). A rerun of the bench with that change,
through a wrapper, ran at about 2.3 minutes a seed because KLU then failed in two pad-high runs,
and it was stopped after three seeds for lack of time. ss_cold and ff_hot were not run in full.

## 4. Why Attempt 2 Is Not in the Design Yet

In attempt 2 each sst_leg holds a base branch (base PMOS and NMOS behind Rleg) and four trim slots, and every
slot has its own resistor to the pad. A slot is a whole number of unit cells. A cell is 1 data
and 2 enable fins on each side, and the slot resistor is 22150 ohm (times res_scale) over the
slot's cell count. A side holds four cells a code, so bit b is 4 x 2^b cells wherever they sit,
and every code step then adds the same conductance. The base branches hold 328 PMOS and 240 NMOS fins
behind 45 ohm a side. The bit allocation over the legs is unchanged (bits 6 to 4 on every leg in
proportion to its weight, bit 3 on the FFE legs, the rest on single main legs). In a slot the
data FET sits at the rail and the enable at the slot node. The replica is a quarter of a side
built the same way.

The calibration at ff_cold has no full result with this design, and ss_cold and ff_hot were not
run in full. With it the calibrated codes move (pcode about 52 at tt,
110 at ss_hot and 13 at ff_cold, against 35, 101 and 6), and a step is 0.44 to 0.75 % of
the driver's conductance at the calibrated code, against 0.31 to 2.08 % in the design. ibal's
balance units copy the design's leg (trim beside the base, one resistor), so they would no longer
track the driver, and the bounce bench and the model's ibal table were not rerun.

Before it can go in, the cal bench must pass at every corner (measure.slot_shunts taking each
slot's rail from the bulk terminal, and nodesets for the leg nodes so that KLU solves the driver
decks), ibal's unit must be rebuilt on the new leg, the model's ibal table chosen again, and the
bounce, model and lane benches rerun at every corner. None of that was done in the session that
made the attempts, and the copy was not laid on the parking stage, which went into the design at
the same time. doc/notes/cal-code-steps-attempt2.diff holds attempt 2's netlists as a diff against
commit aef9518 (spice/sst_leg.sp, spice/replica.sp and the Xg*_leg lines of spice/drv_side.sp).
