# ibal: balance units do not track the calibrated driver

## 1. First Cut: Untrimmed Sink

The first-cut balancer drew its pattern current through fixed resistor branches behind
untrimmed 48 to 192-fin code switches and 128 to 160-fin pattern switches. Its current moved by
-26 % to +34 % over the five corners, while the calibrated driver moves by about 5 %, so no one
ibal table could serve every corner (design review finding DR17).

Cause: neither the switches nor the resistors see the impedance calibration. The FET share of
the sink follows the process and temperature corner, and the resistor share follows res_scale.

Fix: the sink was built of balance units, a pull-up half and a pull-down half of 1.5 driver legs
in series, trimmed by pcodeb6..3 and ncode6..3 as the driver's FFE legs are. On the leg of that
time (trim fins beside the base FET, one resistor a leg) one unit drew 0.294 to 0.317 mA at the
replica balance codes, and its conductance stayed within -5.5 % (ff_cold) and +3.2 % (ss_hot)
of its value at tt (schematic, ngspice operating point in build/run/bounce/static.py).

## 2. Units on the Slot-Resistor Leg

The driver's leg now gives every trim slot its own resistor to the pad, with the data FET at the
rail and the enable at the slot node (the leg of attempt 2 in the cal note on code steps). A
side is a base branch of 328 PMOS and 240 NMOS fins behind 45 ohm and four unit cells a code,
each cell 1 data and 2 enable fins behind 22150 ohm. The units above still copied the old leg.
On the new leg their conductance against the driver's fell by 5.7 % from tt to ss_hot at the
balance codes, and over the code range it spanned 0.75 to 1.02 of 3/64 of the driver's, because
their trim fins still share the base's resistor, which the driver's slots no longer do.

Fix: the unit is rebuilt as 3/64 of a side of the new leg, on the same ports. Each half has a
base branch and four slots, and each slot has its own resistor to the unit's middle node, so the
pull-up and pull-down halves stand where the driver's side stands against the pad. The following
table gives the sizes of one unit (scale 1).

| Branch       | Cells | PMOS data, enable fins | NMOS data, enable fins | Resistor (ohm) |
|--------------|-------|------------------------|------------------------|----------------|
| Base         | -     | 16                     | 12                     | 922.5 and 900  |
| Bit 6        | 12    | 12, 24                 | 12, 24                 | 1845.8         |
| Bit 5        | 6     | 6, 12                  | 6, 12                  | 3691.7         |
| Bit 4        | 3     | 3, 6                   | 3, 6                   | 7383.3         |
| Bit 3        | 1.5   | 2, 2                   | 2, 2                   | 14766.7        |

Bit 3 is 1.5 cells, drawn as 2 data and 2 enable fins (1.0 fin in series) behind 1.5 cells'
resistor. Bits 2 to 0 are less than one cell in a unit (0.75, 0.375 and 0.19), so each base
carries their mean share. The base fins are rounded up to whole fins (15.4 to 16 and 11.25 to
12), and each base resistor keeps the fin-to-ohm product of the driver's base branch, so the
base stays a scaled copy of the driver's. Every resistor carries res_scale. A unit now carries
39 fins on the static code gate and 35 on the pattern enable, against 49 and 31 before.

## 3. Static Tracking

The check sweeps pcode at the replica's ncode and ncode at its pcode, and takes one unit's
current from a scale-4 unit of pattern 00 (ngspice DC sweep). The driver's z_pu and z_pd come
from measure_impedance over the same sweeps. The tracking ratio is the unit's conductance over
3/64 of the driver's series conductance, G_unit (z_pu + z_pd) 64/3, and would be 1 for FETs of
linear resistance. Each half of a unit drops about vdd/2 where a driver half drops about vdd/4,
so the ratio sits near 0.97 at every corner. The following table gives the figures of the
rebuilt unit (schematic, `python3 build/run/ibal3/static.py tt ss_hot ss_cold ff_hot ff_cold`
on the new leg).

| Corner  | vdd (V) | pcode, ncode | One unit (mA) | Ratio at balance | Ratio, pcode 0 to 127 | Ratio, ncode 0 to 127 |
|---------|---------|--------------|---------------|------------------|-----------------------|-----------------------|
| tt      | 0.700   | 52, 46       | 0.317         | 0.969            | 0.954 to 0.987        | 0.957 to 0.996        |
| ss_hot  | 0.665   | 110, 89      | 0.298         | 0.964            | 0.936 to 0.978        | 0.932 to 0.975        |
| ss_cold | 0.665   | 90, 77       | 0.297         | 0.967            | 0.938 to 0.975        | 0.942 to 0.985        |
| ff_hot  | 0.735   | 22, 22       | 0.336         | 0.966            | 0.953 to 0.991        | 0.948 to 0.995        |
| ff_cold | 0.735   | 13, 15       | 0.338         | 0.969            | 0.949 to 0.990        | 0.956 to 1.001        |

At the balance codes the ratio stays within 0.5 % of its value at tt, and the unit's
conductance alone within -1.4 % (ss_cold) and +1.4 % (ff_cold). The unit current follows vdd as
the driver's pattern current does. Over the whole code range the ratio moves by 2 to 4 %, mostly
the sawtooth of bits 2 to 0, which the unit carries as a fixed share. The following table gives
the old unit on the new leg in the same run for comparison.

| Corner  | One unit (mA) | Ratio at balance | Ratio, pcode 0 to 127 | Ratio, ncode 0 to 127 |
|---------|---------------|------------------|-----------------------|-----------------------|
| tt      | 0.328         | 1.003            | 0.859 to 1.016        | 0.884 to 1.024        |
| ss_hot  | 0.292         | 0.946            | 0.746 to 0.982        | 0.766 to 0.957        |
| ss_cold | 0.297         | 0.967            | 0.777 to 0.993        | 0.786 to 0.984        |
| ff_hot  | 0.335         | 0.961            | 0.894 to 0.991        | 0.895 to 0.988        |
| ff_cold | 0.335         | 0.962            | 0.877 to 0.995        | 0.885 to 0.997        |

bench/ibal_tb.sp at tt with the new leg's codes (52, 46, set in a copy of the deck under
build/run/ibal3/ibal_tb) gives 0.317 mA for code 1 and 2.214 mA for code 7, seven units to
within 0.3 %, and 0.14 uA at code 0, which is the 1 Gohm shunts. The heavier pattern enable
delays the units by 2 to 4 ps against the old unit at the same codes (23.0, 34.5, 34.9 and
25.4 ps against 21.0, 31.2, 32.9 and 21.3 ps for delay_on_dm_rise_ps, delay_off_dp_rise_ps,
delay_on_dm_fall_ps and delay_off_dp_fall_ps). Shifts of 10 to 40 ps moved the best bounce by
less than 1 mV (bounce note on the first-cut balancer), so the NOR2 enable gates were left as
they are.

## 4. Pattern Current

bench/measure.py's supply run puts the driver, gert_tx's copies and ibal on shared data nets,
and prints the driver's mean current a pattern at FFE code 8 (drv_i_PP_ffe8_ma) and each
pattern's balance units at code 7 in their own bit and in the next (ibal_own_PP_code7_ma,
ibal_next_PP_code7_ma). The following table gives the driver's current and the units' own and
next shares summed, for patterns 00, 01, 10 and 11, in mA (schematic, the measure.py runs of
`python3 tools/choose_ibal.py` under build/run/model/choose_ibal/measure of build/run/ibal3/tree
for the new leg and unit, and build/run/model2/choose_ibal/measure for the old leg and unit).

| Corner  | Driver, FFE code 8, new leg | Units at code 7, new unit | Units at code 7, old leg and unit |
|---------|-----------------------------|---------------------------|-----------------------------------|
| tt      | 6.32, 5.71, 6.37, 6.20      | 2.21, 1.89, 2.05, 2.27    | 2.04, 1.70, 2.10, 2.19            |
| ss_hot  | 5.89, 4.52, 6.52, 5.91      | 2.18, 1.33, 1.47, 1.63    | 2.01, 1.28, 1.80, 1.74            |
| ss_cold | 5.89, 4.66, 6.24, 5.70      | 2.14, 1.56, 1.53, 1.82    | 1.93, 1.50, 1.74, 1.91            |
| ff_hot  | 6.77, 6.65, 6.76, 6.90      | 2.35, 2.07, 2.27, 2.43    | 2.20, 1.92, 2.29, 2.35            |
| ff_cold | 6.79, 6.78, 6.44, 6.68      | 2.39, 2.08, 2.28, 2.43    | 2.11, 1.80, 2.14, 2.20            |

In pattern 00 the units stay on over runs of steady bits, and their two-bit current is 0.347
(ff_hot) to 0.370 (ss_hot) of the driver's. In the other patterns the units are on for single
bits, and at ss they draw less over the two bits than at tt. The old unit on the old leg does
the same, and the decode that both share is slowest at ss (ibal decode-delay note), which points
to the decode rather than the unit. This was not run apart.

## 5. Table and Bounce

`python3 tools/choose_ibal.py` measured the blocks at the five corners on the new leg and unit
(bench/measure.py found every operating point without a change) and chose one table for every
corner (model/ibal_table.txt). At FFE code 8 it holds codes 0, 0, 1 and 2 for patterns 00, 01,
10 and 11, against 0, 1, 0 and 1 before. Its worst-corner model bounce at code 8 is 20.38 mVpp
against 28.26 mVpp with ibal off. The following table gives the bounce bench with that table
(schematic, `python3 bench/bounce.py --corner CORNER build/run/ibal3/bounce/CORNER` in
build/run/ibal3/tree) beside the figures before the change (datasheet, section 6, Orderly
Turn-On and Supply).

| Figure (mVpp)                                | ff_hot | ff_cold | ff_hot, before | ff_cold, before |
|----------------------------------------------|--------|---------|----------------|-----------------|
| vdd_pp_mv, table at FFE code 8 (40 or less)  | 17.52  | 17.33   | 17.11          | 16.66           |
| vdd_pp_off_mv, ibal off                      | 22.90  | 26.18   | 21.94          | 21.55           |
| vdd_pp_release0_mv, every group at once      | 19.30  | 21.39   | 18.30          | 16.34           |
| idle_exit_pp_mv, one group every 4 ns        | 9.10   | 8.74    | 9.16           | 9.22            |
| idle_exit_at_once_pp_mv                      | 15.78  | 15.72   | 14.21          | 15.24           |

The old entry 0, 1, 0, 1 on the new leg and unit gives 26.13 mVpp at ff_cold, no better than
ibal off, and 30.96 mVpp with every group released at once (the bounce bench with the table of
the design before the change, run with measure.JOBS at 1, build/run/ibal3/bounce_oldtable). The
new leg raises the ibal-off bounce at ff_cold by 4.6 mV, and the driver there draws 6.44 to
6.79 mA a pattern against 5.95 to 6.45 mA before, so the table had to be chosen again.

The model's choice was checked on transistors by superposition: the bounce bench's deck with one
pattern's units at code 7 and the rest off, four runs a corner, scaled by code and added to the
ibal-off run (build/run/ibal3/sweep, sweep.py and superpose.py). Over all 4096 entries for FFE
code 8 the chosen 0, 0, 1, 2 is the best at both fast corners. The following table gives the
superposed figures in mVpp (schematic).

| Entry (00, 01, 10, 11)  | ff_hot             | ff_cold            |
|-------------------------|--------------------|--------------------|
| ibal off                | 22.90              | 26.18              |
| 0, 0, 1, 2 (chosen)     | 17.54              | 17.46              |
| Next best               | 18.45 (0, 1, 1, 2) | 18.22 (1, 1, 2, 3) |
| 0, 1, 0, 1 (old table)  | 23.15              | 26.10              |

The superposed figures of the chosen entry are within 0.13 mV of the bench's own runs. Only
FFE code 8 was run on transistors, and the bench was not run at tt or the slow corners.
