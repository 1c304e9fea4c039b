# cal: driver conductance steps against the code

The cal bench sweeps every pcode and ncode on the driver without mismatch (measure_impedance) and
prints the largest conductance step over the mean step (rep_step_ratio, the code_step row, 1.5
or less) and over the local slope of a cubic fit (rep_step_local_ratio). With one shared leg
resistor the largest step was 2.55 (ss_hot) to 3.10 (ff_cold) mean steps. The design now has a
resistor in every trim slot (attempt 3), which gives 1.008 to 1.020 with the whole cal bench at
every corner and meets every row of rl, deemph and release at every corner (section 5). ibal's
balance unit was rebuilt on the same leg and the ibal table chosen again
(doc/notes/ibal-tracking.md).

## 1. Cause

In the first leg every trim fin sat beside its base FET, behind the one leg resistor.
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

## 2. The Leg with a Resistor in Every Slot

In attempts 2 and 3 each sst_leg holds a base branch (base PMOS and NMOS behind Rleg) and four
trim slots, and every slot has its own resistor to the pad. A slot is a whole number of unit
cells. A cell is 1 data and 2 enable fins on each side, and the slot resistor is 22150 ohm (times
res_scale) over the slot's cell count. A side holds four cells a code, so bit b is 4 x 2^b cells
wherever they sit, and every code step adds the same conductance. The base branches hold 328
PMOS and 240 NMOS fins behind 45 ohm a side. The bit allocation over the legs is unchanged (bits
6 to 4 on every leg in proportion to its weight, bit 3 on the FFE legs, the rest on single main
legs). In a slot the data FET sits at the rail and the enable at the slot node. The replica is a
quarter of a side built the same way.

The sizes come from the conductance of one fin in triode at a 70 mV drop (ngspice operating
points at every corner), so that pcode lands near 12 at ff_cold and near 112 at ss_hot. Each
leg's gate carries 5 to 11 % fewer fins than before (main leg of group 0: 295 against 332), and
the pre-drivers keep their sizes. A step is 0.44 to 0.75 % of the driver's conductance at the
calibrated code, against 0.31 to 2.08 % with the first leg.

## 3. Attempts

Attempts 1 and 2 were made on build/run/codestep/tree (commit 56b54b3, before the parking stage)
and attempt 3 on build/run/cs3a/tree (commit 44e6cac with the parking stage, attempt 2's
netlists applied). The following table gives rep_step_ratio and rep_step_local_ratio from the
cal bench's code sweep (schematic, no mismatch). Attempts 1 and 2 ran the sweep alone
(measure_replica and measure_impedance as cal calls them, build/run/codestep/work/a1_CORNER and
a1b_CORNER). Attempt 3 ran the whole bench (section 5).

| Attempt | Change | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---------|--------|----|--------|---------|--------|---------|
| none    | one leg resistor, trim beside the base FET | 2.965, 1.731 | 2.552, 1.558 | 2.879, 1.672 | 2.849, 1.709 | 3.101, 1.802 |
| 1       | a resistor in every slot, whole unit cells, enable at the rail | 1.012, 1.002 | 1.020, 1.011 | 1.019, 1.014 | 1.009, 1.009 | 1.031, 1.031 |
| 2       | as 1, data FET at the rail and enable at the slot node | 1.012, 1.002 | 1.020, 1.003 | 1.019, 1.003 | 1.009, 1.001 | 1.008, 1.001 |
| 3       | as 2 on the parking stage, the driver decks' nodes set | 1.012, 1.002 | 1.020, 1.003 | 1.019, 1.003 | 1.009, 1.001 | 1.008, 1.001 |

### 3.1 Attempt 1

The sweep met the row at every corner, and rl, deemph and release met their rows at tt and
ss_hot (signoff sim, schematic). At ff_cold the deemph bench stopped: at FFE code 7 the pad level
moved 0.139 mV in the last 20 ps of a 200 ps bit, against 0.1 mV. The moving nodes were the
middle nodes of disabled PU slots on the low pad, which rose about 0.1 V in 45 ps. With the
enable off, such a node charges only through the data PMOS, whose gate drive is just the slot
node's level (about 0.28 V). The current reached the pad through the slot resistor. Before the
change the same node fed the leg node, which the base FET holds.

### 3.2 Attempt 2

With the data FET at the rail, a disabled slot's middle node returns to the rail at every data
edge and the off enable stands between it and the pad. The deemph bench at ff_cold then gave
7.24 dB at code 8 with a largest step of 0.94 dB (`python3 bench/deemph.py --corner ff_cold`,
schematic).

The full cal bench at ff_cold stopped at seed 1327. The driver's DC run with pad p low, at pcode
13 and ncode 15, reached no operating point with KLU or with the default solver, and four
earlier driver runs had needed the default-solver fallback after about 4 minutes of KLU. The
cause was measure.slot_shunts, which holds every slot's middle node at its rail with 1 Gohm and
took the rail from the enable's source. With the enable at the slot node that source is the slot
node, so every PU middle node was shunted to ground.

### 3.3 Attempt 3

measure.slot_shunts now takes each middle node's rail from the enable's bulk terminal, which is
the rail of its side. With that change alone the failing deck of seed 1327 solved with KLU in
5.4 CPU s, through dynamic gmin stepping.

The whole cal bench at ff_cold then ran through (build/run/cs3a/work/cal_ff_cold_v1.log) with
nodesets for the leg and slot nodes added to those of the pre-driver inputs, outputs and parking
nodes, and with the deck's 1e8 ohm rshunt. Of its 32 driver decks, 30 solved through dynamic gmin
stepping, one through source stepping (seed 1101, pad p high) and one through a transient
operating point after gmin and source stepping had failed (seed 1543, pad p low, 41 s of wall
time). The singular nodes named in those logs were the pre-drivers' release-load and stage-3
nodes, which the deck left unset.

cal's driver deck now takes rl's nodesets, which set every pre-driver node, the pads, the leg
node and every slot node at their static levels (measure.leg_nodesets for the leg), and drops
the rshunt. The two decks above then solved at once with KLU, in 0.44 CPU s each. Without the
rshunt pad p's impedance of seed 1101 moved from 49.551 to 49.539 ohm. In the bench runs of
section 5 every one of the 32 driver decks at each of the five corners solved its operating
point directly, with no singular matrix, no gmin or source stepping and no fallback to the
default solver (build/run/cs3a/work/cal_logs). The whole bench at ff_cold took 498 CPU s,
against 749 s with the rshunt and the partial nodesets. The logs at tt come from a second run
at tt, which printed the same figures in 444 CPU s.

rl and deemph already took their nodesets from rl.nodesets. Its slot levels followed the old
leg and now come from measure.leg_nodesets as well.

## 4. Static Node Levels

The following table gives the levels that measure.leg_nodesets sets. The leg node and the slot
nodes sit at the pad.

| Node | Pull-up on (leg input low) | Pull-down on (leg input high) |
|------|----------------------------|-------------------------------|
| ps (PU middle node), slot enabled | vdd | pad |
| ps, slot disabled | vdd | vdd |
| ns (PD middle node), slot enabled | pad | 0 |
| ns, slot disabled | 0 | 0 |

## 5. Figures of Attempt 3

Every figure below is schematic and comes from build/run/cs3a/tree, with
`signoff sim signoff/gert.toml BENCH --corner CORNER` for cal, rl, deemph and release. Logs are
in build/run/cs3a/work/BENCH_CORNER.log. The following table gives the cal bench (16 seeds),
with the first leg's figures in parentheses where the datasheet (section 4, the CI run on
2dba466) has them.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|--------|----|--------|---------|--------|---------|
| z_ohm, 16 seeds, both sides | 49.43 to 50.74 (49.93 to 50.99) | 50.04 to 51.40 (50.13 to 51.36) | 50.09 to 51.41 (50.06 to 51.60) | 49.15 to 50.30 (48.96 to 51.29) | 48.92 to 50.06 (49.55 to 51.21) |
| z_small_ohm | 50.70 to 52.36 | 51.67 to 53.84 | 51.61 to 53.55 | 50.53 to 51.76 | 50.05 to 51.30 |
| pcode found | 50 to 53 | 107 to 111 | 88 to 92 | 20 to 23 | 12 to 14 |
| ncode found | 45 to 48 | 87 to 90 | 77 to 79 | 21 to 22 | 14 to 16 |
| cal_fail_count | 0 | 0 | 0 | 0 | 0 |
| rep_step_ratio (1.5 or less) | 1.012 (2.97) | 1.020 (2.55) | 1.019 (2.88) | 1.009 (2.85) | 1.008 (3.10) |
| rep_step_local_ratio | 1.002 | 1.003 | 1.003 | 1.001 | 1.001 |
| rep_monotonic | 1 | 1 | 1 | 1 | 1 |
| rep_code_margin (1 or more) | 45 | 16 | 35 | 20 | 12 |
| settle_ns | 5.87 | 6.19 | 7.38 | 4.60 | 5.28 |
| cpu_s | 524 | 456 | 479 | 410 | 498 |

At ff_cold, without mismatch, the replica's codes (pcode 13, ncode 15) give 49.58 ohm on the PU
side and 49.32 ohm on the PD side in the code sweep, against a 49.5 ohm target.

The following table gives the other driver rows, the first leg's figures again in parentheses.

| Row (limit) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|-------------|----|--------|---------|--------|---------|
| Return loss (8 dB or more) | 10.42 (9.17) | 9.02 (9.39) | 9.16 (9.06) | 11.03 (9.58) | 11.14 (8.81) |
| Return loss, wire loads doubled | 10.24 (9.06) | 8.89 (9.31) | 9.02 (8.97) | 10.97 (9.44) | 11.07 (8.68) |
| De-emphasis at code 8 (6 dB or more) | 7.38 (6.97) | 7.54 (7.55) | 7.52 (7.40) | 7.28 (6.71) | 7.24 (6.20) |
| Largest de-emphasis step (1.2 dB or less) | 0.935 (0.914) | 0.965 (0.971) | 0.968 (0.959) | 0.932 (0.899) | 0.936 (0.823) |
| De-emphasis at code 0 (within 0.1 dB) | -0.001 | -0.002 | -0.001 | -0.002 | 0.000 |
| Release spread (4 to 12.5 ps) | 9.15 (8.94) | 10.98 (10.88) | 10.37 (10.20) | 8.67 (7.49) | 7.50 (6.80) |
| Least release gap (1 ps or more) | 2.56 (2.36) | 3.18 (3.07) | 3.02 (2.85) | 2.37 (2.15) | 2.32 (1.89) |

The least release gap is 2.32 ps or more at every corner, so the stretch range of 2 to 4 ps is
met where the first leg missed it at ff_cold.

CPU time of one run (the bench's own cpu_s, ngspice only) was 20 to 27 s for rl (each wire
load), 135 to 157 s for deemph and 98 to 135 s for release.

The block measurement that feeds the model, `python3 bench/measure.py HEADER NETLIST FOLDER`
with the header and netlist written by measure.prepare, ran through at tt and ff_cold
(build/run/cs3a/work/measure_CORNER). The following table gives some of its figures next to
the first leg's. The first leg's run at tt was made the same way from the work tree
(build/run/cs3a/work/design_tt). At ff_cold it is the lane bench's measurement of the first leg
with the parking stage (build/memo/measure/f9784f685d193faa520478ae).

| Figure | tt, first leg | tt | ff_cold, first leg | ff_cold |
|--------|------------|----|-----------------|---------|
| Replica codes, pcode and ncode | 35, 39 | 52, 46 | 6, 6 | 13, 15 |
| Driver at the replica codes, PU and PD (ohm) | 50.39, 50.23 | 50.12, 50.13 | 50.89, 50.61 | 49.58, 49.32 |
| Pad edge, 20 to 80 % (ps) | 10.20 | 10.88 | 8.29 | 8.22 |
| Group 3 delay behind group 0 (ps) | 12.58 | 12.03 | 11.02 | 10.45 |
| Settled level at FFE code 8 (V) | 0.1509 | 0.1495 | 0.1831 | 0.1571 |
| Driver supply current, pattern 00 at FFE code 8 (mA) | 5.97 | 6.31 | 5.94 | 6.77 |
| ibal's own current, pattern 00 at unit code 7 (mA) | 0.698 | 0.756 | 1.157 | 1.293 |
| ngspice CPU of the whole script (s) | 326 | 343 | 329 | 364 |

The driver's supply current at FFE code 8 rises 4 to 6 % at tt and 3 to 14 % at ff_cold over the
four patterns. ibal's units, then still built as the old leg, moved with the new codes, so
they were rebuilt on the new leg and the ibal table chosen again (doc/notes/ibal-tracking.md).

## 6. Open Points

- The pre-drivers keep the sizes chosen for the heavier gates of the old leg.
- With the new leg and the rebuilt unit the bounce bench gave 17.52 mVpp at ff_hot and 17.33 at
  ff_cold with the new ibal table, and the lane at ss_hot 0 errors and 109.09 mVppd
  (build/run/integ, schematic). The CI figures are in the datasheet.

doc/notes/cal-code-steps-attempt2.diff holds attempt 2's netlists as a diff against commit
aef9518 (spice/sst_leg.sp, spice/replica.sp and the Xg*_leg lines of spice/drv_side.sp).
Attempt 3 uses the same netlists, with the leg fin counts and fanouts in drv_side.sp's group
comments brought up to date.
