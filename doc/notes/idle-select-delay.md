# idle: the select must not cost the pad edge

Idle holds every leg on, groups 0 and 2 pulling up and groups 1 and 3 pulling down, so both pads
sit at the common mode. seq releases the groups from idle one at a time, one line a group
(group_active, active high), GROUP_GAP_CYCLES word-clock cycles apart. The pre-driver now parks
its leg itself. Its first stage is an AOI21, x1 = not(in and active or up), where up is the
complement of the pin upb. drv_side ties upb to the group's active line in groups 0 and 2
(parked pulling up) and to vddd in groups 1 and 3 (parked pulling down). In mission both kinds
of group bias the stage alike, so the park direction does not move the release order. The data
devices keep the 2 and 3 fins of the inverter that the stage replaces, and the static devices
in series with them are 24 fins, so the stage drives nearly as that inverter did.

## 1. Attempts

The following table gives the driver alone for every attempt (schematic, bench/measure.py's
transient deck with its two-inverter data buffers, FFE code 0, release codes 0 to 3, pcode and
ncode 35 and 39 at tt, 101 and 107 at ss_hot). The group spread is group 3's main gate after
group 0's, the mean of both edges. The reference is the driver without a select in the same
tree. Stack sizes are data fins over static fins, N then P.

| Select                                    | tt edge 20-80 % (ps) | tt data to pad (ps) | tt spread (ps) | ss_hot edge (ps) | ss_hot data to pad (ps) | ss_hot spread (ps) |
|-------------------------------------------|-------|-------|-------|-------|-------|-------|
| none (reference)                          | 10.35 | 89.8  | 12.26 | 14.85 | 115.6 | 15.39 |
| AOI21 ahead of the tapsels, 6/12, 8/24    | 8.62  | 79.0  | 10.15 | not run | not run | not run |
| AOI21 ahead of the tapsels, 2/4, 3/9      | 10.49 | 84.8  | 11.06 | 13.87 | 108.1 | 13.50 |
| pre-driver stage 1, 3/6, 4/12             | 9.94  | 93.4  | 12.04 | 14.89 | 120.0 | 15.21 |
| pre-driver stage 1, 2/12, 3/18            | 10.81 | 92.0  | 13.10 | 15.17 | 118.4 | 16.41 |
| pre-driver stage 1, 3/6, 3/18             | 7.81  | 93.1  | 12.17 | 10.13 | 119.5 | 15.06 |
| pre-driver stage 1, 2/12, 4/12            | 15.24 | 92.8  | 13.28 | 22.32 | 119.8 | 16.61 |
| pre-driver stage 1, 2/24, 3/24 (built)    | 10.26 | 91.3  | 12.71 | 14.47 | 117.5 | 15.93 |

The first attempt, a 2-fin tapsel ahead of each group, side and tap, ran on an older tree and
gave 16.14 ps (tt) and 24.17 ps (ss_hot) of pad edge against a reference of 12.09 and 16.65 ps
then, and 16.26 and 20.62 ps of spread against 14.56 and 18.28 ps. Its transmission gate sat in
series with the data and drove the three tapsels and pre-driver inputs of its group, about
1.5 fF, and the pre-driver did not restore the slow edge.

A restoring AOI21 ahead of each group's tapsels, fed from the complement data so the path stays
non-inverting, restores the edge and more. It unloads the data line from twelve pre-driver
inputs to four gate inputs, so the pad edge and the delay both improve. The release step,
however, shrinks with the faster pre-driver input edge: by 2.1 ps of spread at tt at mux41's
output-stage strength, and by 1.2 ps (tt) and 1.9 ps (ss_hot) at a third of it. It would also
need a new leaf in every bench's cell list.

The pre-driver's own first stage keeps the stage count. The following table gives the release
bench at ff_cold for each stack, where the gaps are tightest (schematic, bench/release.py,
least spread and least gap over both taps and directions).

| Stage 1 stack          | Least spread (ps) | Least gap (ps) |
|------------------------|-------------------|----------------|
| inverter (reference)   | 7.01              | 1.94           |
| 3/6, 4/12              | 6.31              | 1.76           |
| 2/12, 3/18             | 7.11              | 1.89           |
| 3/6, 3/18              | 6.26              | 1.76           |
| 2/12, 4/12             | 7.34              | 1.95           |
| 2/24, 3/24 (built)     | 6.80              | 1.89           |

A 3-fin N data device shortens the release step by about 0.7 ps on the release bench, whose
buffers drive one group each, although the driver deck with its shared data line shows little
change. Data devices of 2 and 3 fins on 24-fin static devices hold both benches near the
reference. Note that the 20-80 % edge of the driver deck is the sum of four group steps about
4 ps apart, so it jumps by several picoseconds (7.8 to 15.2 ps at tt) with small shifts of the
groups against each other. It is judged beside the spread, not alone.

Shown by build/run/idle/timing/timing.py (none, the AOI21 with idlesel_a.sp and idlesel_a2.sp,
and the stage-1 variants) and build/run/idle/candidate.sh, which writes a stack into predrv.sp
and runs the release bench at ff_cold and the driver deck at tt and ss_hot. The reference
release figures are bench/release.py of the tree without the idle state, in
build/run/idle/runs/base_release_ff_cold.

## 2. Integrated Figures

predrv carries the pins active and upb, drv_side and driver take active0 to active3 after the
release codes, and gert_tx brings them out after the ibal codes. Every mission deck ties them to
vddd, and ibal's pre-driver copies in gert_tx are tied active. The following table gives the
release bench with the idle state built (schematic, `python3 bench/release.py --corner CORNER
build/run/idle/runs/final/release_CORNER`) beside the reference. The groups stay in order at
every corner run.

| Corner  | Spread over taps and directions (ps) | Gaps (ps)    | Reference spread (ps) | Reference gaps (ps) |
|---------|--------------------------------------|--------------|-----------------------|---------------------|
| tt      | 8.12 to 8.94                         | 2.36 to 3.15 | 8.05 to 8.52          | 2.36 to 3.11        |
| ss_hot  | 10.34 to 10.88                       | 3.07 to 3.82 | up to 10.42           | 3.07 to 3.65        |
| ff_cold | 6.80 to 7.78                         | 1.89 to 2.93 | 7.01 to 7.52          | 1.94 to 2.89        |

The ss_hot reference is the datasheet's release table, which gives only the worst spread. The
least gap at ff_cold stays on the post tap between groups 2 and 3, and misses the 2 ps stretch
row by 0.11 ps instead of 0.06 ps.

## 3. Idle Exit

The bounce bench runs idle exit at ff_hot and ff_cold. The data holds a run of ones, the active
lines rise with an ideal 15 ps edge in the order 0 to 3, four word-clock cycles (4 ns) apart as
seq spaces them, and the window runs from the first exit to 2.4 ns after the last. The same run
with every line rising at once gives the second figure. The following table gives the bench
with the idle state built (schematic, `python3 bench/bounce.py --corner CORNER
build/run/idle/runs/final/bounce_CORNER`) beside the tree without it (ff_hot from the last
`signoff sim` of the bounce bench, ff_cold from the datasheet).

| Figure (mVpp)                       | ff_hot | ff_cold | ff_hot before | ff_cold before |
|-------------------------------------|--------|---------|---------------|----------------|
| vddd, PRBS7 at code 8 (row)         | 17.11  | 16.66   | 17.12         | 16.66          |
| vddd, ibal off                      | 21.94  | 21.55   | 21.69         | 21.47          |
| vddd, every group released at once  | 18.30  | 16.34   | 18.74         | 16.55          |
| idle exit, one group at a time      | 9.16   | 9.22    | none          | none           |
| idle exit, every group at once      | 14.21  | 15.24   | none          | none           |

At ff_cold each group's exit alone rings 6.6, 9.0, 7.1 and 5.8 mVpp for groups 0 to 3, and the
tank settles within the 4 ns gap, so the steps do not add. The supply current barely steps
(6.29 mA in idle, 5.67 mA after the exit with the run of ones at ff_cold, in a probe run of the
at-once deck with the 3/6, 4/12 stack that also wrote the supply current), because idle's
crowbar current through the pads is close to the current that the steady data draws through the
load. Most of the ringing is then likely the charge of the leg gates that change state, half of
them on each side. That was not separated in a run.
