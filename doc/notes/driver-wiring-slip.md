# driver: a slip in driver.sp seen by the block benches (DR39)

With every block bench of the driver wired from driver.sp (doc/notes/driver-wiring-benches.md), a
slip in driver.sp alone must move the impedance, release, de-emphasis and return-loss figures.
This was shown once on a copy, outside CI. The slip is not a planted fault of the sign-off.

## 1. Slip and run

The slip crosses the trim code nets of side N: XsideN takes ncode0 to ncode6 on its pcodeb pins
and pcodeb0 to pcodeb6 on its ncode pins, two continuation lines of driver.sp written in the
wrong order. Side N then enables about the complement of the calibrated code on both halves,
while side P and the replica stay as they were.

The patch is build/run/slip/driver_slip.patch, applied to a copy of commit 9834770 in
build/run/slip/src. The four benches ran there at tt, one ngspice run at a time, with
`SIGNOFF_DIR=standalone python3 bench/BENCH.py --corner tt ../out/BENCH_tt` (build/run/slip/run.sh
and build/run/queue5.sh, folders build/run/slip/out). The unslipped figures are the runs of the
same benches in build/run/after/out (cal, deemph, rl at 4f7f153) and build/run/after3/out
(release at ffb2262), whose bench files are those of 9834770.

## 2. Figures

The following table gives each row's figure at tt on the schematic, unslipped and slipped.

| Row (figure)                        | Limit        | Unslipped | Slipped | Row under the slip |
|-------------------------------------|--------------|-----------|---------|--------------------|
| impedance (cal.z_ohm), least        | 45 to 55 ohm | 49.724    | 41.682  | fails              |
| impedance (cal.z_ohm), most         | 45 to 55 ohm | 50.755    | 50.823  |                    |
| code_monotonic (cal.rep_monotonic)  | at least 1   | 1         | 0       | fails              |
| code_step (cal.rep_step_ratio)      | at most 1.5  | 1.012     | 26.211  | fails              |
| release_spread (release.spread_ps)  | 4 to 12.5 ps | 9.377     | 9.317   | met                |
| release_order (release.min_gap_ps)  | at least 1 ps | 1.731    | 1.713   | met                |
| deemph_max (deemph.max_db)          | at least 6 dB | 7.377    | 7.510   | met                |
| deemph_step (deemph.step_db)        | at most 1.2 dB | 0.935   | 0.955   | met                |
| return_loss (rl.rl_db)              | at least 8 dB | 10.417   | 10.890  | met                |

Every figure moved. Pad n's impedance fell by 6.8 to 8.1 ohm on every seed and both halves,
while pad p's moved by at most 0.07 ohm. On the release bench pad n's spread moved from 8.995 to
9.317 ps, the pad p to pad n offset move from 0.694 to 0.930 ps, and single group delays by up to
0.63 ps. The stronger side N raised the transition swing at FFE code 0 from 349.6 to 363.3 mV and
the return loss by 0.47 dB. Before the change none of these benches read driver.sp, and the same
slip would have left all four unchanged.
