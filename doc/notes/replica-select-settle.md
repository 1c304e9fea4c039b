# replica: node select too slow for the first PD decision

The first cal run at ss_cold (signoff sim, 16 seeds) raised cal_fail in 9 seeds, and those seeds
fell back to the default codes at 62.8 ohm. In seed 1213 the PU search ended at pcode 75, but at
the first PD decision, 8 ns after sel rose, cmp_ref still sat at 353.6 mV against its final
332.5 mV and cmp_in at 345.5 mV, both falling with a time constant of about 4 ns. The comparator
read -8.1 mV where the settled midpoint is above vdd/2 (seed 1101 read +7.0 mV at the same
ncode 63), the search ran to the bottom of the range, and the end check found no flip.

The 5 kohm ladder units and the 2-fin select gates, which sit near mid rail on the PD path, were
too slow against the comparator's input capacitance. Runs of seed 1213 at ss_cold in
build/run/cal/settle gave, at the first PD decision:

| Select gates | Ladder unit | Change over the last ns | Result |
|--------------|-------------|-------------------------|--------|
| 2 fins       | 5 kohm      | 1.8 mV                  | cal_fail |
| 8 fins       | 5 kohm      | 0.82 mV                 | pcode 74, ncode 84 |
| 8 fins       | 1 kohm      | 0.12 mV                 | pcode 74, ncode 84 |
| 16 fins      | 1 kohm      | (PU search stuck low)   | cal_fail |

The replica now has 8-fin select gates and 1 kohm ladder units, which draw 175 uA at 0.7 V
while the replica is on. With 16-fin gates the comparator read low from +8 mV on in the PU
search and stayed low. That was not traced further, and the comparator's behaviour there is
reported to its owner.
