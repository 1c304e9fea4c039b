# cal: decision guard from history and drift

The per-seed form decides each seed's codes on DC levels: the replica sweep and the
comparator's trip on transistors. The closed loop decides on the same blocks in a transient,
where two effects that the form leaves out move each decision: the comparator's history (the
trip point after a decision 20 mV to either side and zcal's 8 ns settle) and the replica node's
drift in the last nanosecond before the comparator clock. A seed with a decision closer to the
trip than GUARD runs the closed loop and takes its codes. Every other seed takes the form's
codes, and the clear seed of least margin runs the closed loop as a check that must repeat them.

GUARD was 0.02 mV, about one trip bracket, below both effects. It is now 0.22 mV, their sum at
the corner where both are largest, because they act on the same decision and can add.

| Effect                     | Largest      | Corner  | Source                                    |
|----------------------------|--------------|---------|-------------------------------------------|
| Comparator history         | 0.078 mV     | ss_cold | comp bench, build/run/comp_new/ss_cold    |
| Replica drift, last 1 ns   | 0.135 mV     | ss_cold | cal bench, 16 closed loops, build/run/cal_new/ss_cold |

The drift figure of 0.096 mV that the review quoted came from five closed loops. With a guard of
0.18 mV (history plus that figure) every seed at ss_cold ran the closed loop, and the largest
drift over the 16 loops was 0.135 mV, so the guard was raised to cover it. A decision inside the
guard can move a code by one step. It was not shown that it cannot.

## 1. Cost

The following table compares the cal bench before (GUARD 0.02 mV) and after, on the schematic,
from `python3 bench/cal.py --corner C FOLDER` with two jobs. The runs before at tt and ss_cold
are of commit 544a6ce on the same host. The runs before at ss_hot, ff_cold and ff_hot are the
eight-core run on 70dcee2 (build/run/integ/cal2/C in the main checkout), under another load.

| Corner  | Guard   | Closed loops | cpu_s | Codes and cal.z_ohm against before   | Run                           |
|---------|---------|--------------|-------|--------------------------------------|-------------------------------|
| tt      | 0.02 mV | 2            | 250.2 |                                      | build/run/cal_base/tt         |
| tt      | 0.18 mV | 9            | 324.1 | equal on all 16 seeds                | build/run/cal_new/tt_guard018 |
| tt      | 0.22 mV | 12           | 369.2 | equal on all 16 seeds                | build/run/cal_new/tt          |
| ss_cold | 0.02 mV | 2            | 277.9 |                                      | build/run/cal_base/ss_cold    |
| ss_cold | 0.18 mV | 16           | 491.2 | equal, one z_ohm 0.001 ohm apart     | build/run/cal_new/ss_cold     |
| ss_cold | 0.22 mV | 16           | 450.1 | equal, one z_ohm 0.001 ohm apart     | build/run/cal_final/ss_cold   |
| ss_hot  | 0.02 mV | 8            | 328.2 |                                      | integ/cal2/ss_hot on 70dcee2  |
| ss_hot  | 0.22 mV | 16           | 410.3 | equal on all 16 seeds                | build/run/cal_final/ss_hot    |
| ff_cold | 0.02 mV | 3            | 272.5 |                                      | integ/cal2/ff_cold on 70dcee2 |
| ff_cold | 0.22 mV | 13           | 439.2 | equal on all 16 seeds                | build/run/cal_final/ff_cold   |
| ff_hot  | 0.02 mV | 2            | 235.0 |                                      | integ/cal2/ff_hot on 70dcee2  |
| ff_hot  | 0.22 mV | 14           | 380.5 | equal on all 16 seeds                | build/run/cal_final/ff_hot    |

At ss_cold and ss_hot every seed's least margin lies below the guard, so every seed runs the
closed loop, and every closed loop found the form's codes. A closed loop costs about 15 CPU s.
Over the five corners the bench took 2,049 CPU s against 1,364 s before, about 690 s more,
which a two-core sign-off pays as about six minutes. The largest drift of these runs is the
0.135 mV at ss_cold that sets the guard (0.036 mV at ss_hot, 0.024 mV at tt, 0.015 mV at
ff_cold and 0.005 mV at ff_hot).
