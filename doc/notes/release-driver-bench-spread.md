# release: driver bench and release bench disagree on the spread

The driver bench (bench/driver_tb.sp) gives a smaller pad spread than the release bench on the
same transistors. Both take each group's delay at the 50 % crossing of its own pad step with
the group toggled alone at FFE code 0, codes 0 to 3. The following table compares the rising
main-tap figures (schematic).

| Corner, release loads   | Driver bench spread (ps) | Driver bench gaps (ps) | Release bench spread (ps) | Release bench gaps (ps) |
|-------------------------|--------------------------|------------------------|---------------------------|-------------------------|
| tt, 14 and 28 fins      | 8.47                     | 3.08, 2.83, 2.56       | 10.60                     | 3.54, 3.72, 3.34        |
| tt, 12 and 23 fins      | 6.77                     | 2.58, 2.09, 2.09       | 8.50                      | 2.94, 2.83, 2.74        |
| ff_cold, 14 and 28 fins | 7.23                     | 2.85, 2.27, 2.11       | 8.57 to 9.32, every tap   | not kept                |
| ff_cold, 12 and 23 fins | 5.79                     | 2.42, 1.64, 1.73       | 7.51                      | 2.86, 2.34, 2.31        |

The driver bench figures at tt come from its transient section alone at the replica's codes
(build/run/release/edges), and those at ff_cold from the whole bench with either load.

The benches differ in the supply and in what the other groups do. The driver bench feeds vddd
through 0.3 nH and 0.5 ohm onto 10 pF and toggles each group 300 ps after the last toggle,
while the release bench drives vddd from an ideal source and gives each step 180 ps. A release bench deck with the package added and started from rest
moved the gaps at ff_cold by up to 2.7 ps, because the supply tank was still ringing from the
start, so the package can move these crossings by the observed amount. The cause was not
established, because the driver bench was not rerun with an ideal supply.

The release rows are judged on the release bench, whose ideal supply leaves each group's delay
its own, and the bounce bench covers the supply.
