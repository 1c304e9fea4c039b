# bounce: above 40 mVpp at FFE code 0 at the fast corners

The supply_bounce row judges vddd over PRBS7 at the largest tap code (FFE code 8) at ff_hot and
ff_cold, and is met there (23.65 and 19.88 mVpp on the bounce deck driven and loaded as the lane,
bounce-lane-drive note). The model's choice of the ibal table had already rated FFE code 0 the
worst code at every corner, 43.05 mVpp at ff_hot with the table (model/ibal_table.txt's comment,
and the crossed-corners note, section 3.11). No transistor bench had run code 0.

## 1. Runs

The bounce deck of 28646fa ran at FFE code 0, release codes 0 to 3 and the replica's codes at
each fast corner, once with the table's code 0 entry (7, 7, 0, 2 for patterns 00, 01, 10, 11)
and once with ibal off. The codes went in through the deck's `--lane` input, a JSON file of
codes in build/run/ffe0/CASE/codes.json (schematic,
`python3 bench/bounce.py --corner C build/run/ffe0/CASE/run --lane build/run/ffe0/CASE/codes.json`,
about 440 CPU s a run).

| Corner  | Codes | Table, FFE code 0 (mVpp) | ibal off, FFE code 0 (mVpp) | Table, FFE code 8 (mVpp) | Model, table, code 0 (mVpp) |
|---------|-------|--------------------------|-----------------------------|--------------------------|-----------------------------|
| ff_hot  | 22/22 | 48.51                    | 93.50                       | 23.65                    | 43.05                       |
| ff_cold | 13/15 | 43.08                    | 88.12                       | 19.88                    | 38.65                       |

The pad edge at code 0 is 6.18 / 6.01 ps (ff_hot) and 5.49 ps rising (ff_cold), -30 % to +30 %
of the differential level.

## 2. Cause

At code 0 every leg of a side switches on every transition, and the post legs take none of the
step, so the pattern current that drives the package tank is at its largest. ibal halves the
bounce there (93.50 to 48.51 mVpp), but the table already holds the top code, 7, for patterns 00
and 01, so the balancer has no more current to give. Its code 7 is compressed to 2.3 to 2.7 mA
at tt (ibal-code-compression note). The model reads 5.5 mVpp less than the transistors at code
0, as it reads 3.4 mVpp less at code 8 (20.22 against 23.65 at ff_hot): its supply shapes come
from bench/supply.py, which still drives the driver from two inverters and loads it with 100 ohm
(signoff/pending, supply_shapes_drive).

## 3. Status

The locked row is met, because it names the largest tap code. At code 0 the bounce is 8.5
(ff_hot) and 3.1 mVpp (ff_cold) above the 40 mVpp that the row gives for code 8, and the item
stands in signoff/pending as bounce_ffe0. A fix needs more balancing current at the top codes
(a fourth code bit or larger units with their decode load), more decoupling, or both, with the
table chosen again on supply shapes taken with mux41's drive and the channel. None of these was
tried.
