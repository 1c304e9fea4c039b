# driver: block benches wired from driver.sp (DR39)

The cal, release, deemph and rl benches wired the two drv_side halves from their own copies of
driver.sp's two instance lines, so a slip in driver.sp moved none of their rows. Each bench now
takes its wiring from driver.sp itself, as measure.py and the lane already did.

## 1. Wiring

The following table gives how each bench reaches the driver.

| Bench   | Driver in the deck                                        | Nodesets and probes          |
|---------|-----------------------------------------------------------|------------------------------|
| cal     | `Xdrv` of `driver` (measure.driver_instance), both pads   | rl.nodesets, slot shunts     |
| deemph  | `Xdrv` of `driver` through rl.driver_pads                 | rl.nodesets                  |
| rl      | `Xdrv` of `driver` through rl.driver_pads                 | rl.nodesets                  |
| release | `Xdrv` of `driver_groups`, made from driver.sp's text     | gate probes under `xdrv.`    |

rl.nodesets now names every driver node under `xdrv.`, so one set of nodesets serves measure,
cal, deemph and rl. The cal decks keep the replica and comparator ahead of the driver, and the
driver's sides expand in the same order inside `Xdrv`, so a seed draws the same threshold
offsets as before (every per-seed z_ohm below is unchanged to the last printed digit).

The release bench steps one group at a time while the other three hold, and driver.sp ties the
four groups of a side to one data port. release.driver_by_group therefore reads driver.sp's
subcircuit and writes it out as driver_groups, with each of the eight data pins of a drv_side
instance on a net of its own group, named after the port that driver.sp gives it (dm on group
2's main pin becomes dm_g2). Every other net is copied as driver.sp wires it, and a data pin
that driver.sp ties to a net other than dm, dmb, dp or dpb fails the bench.

## 2. Parking the other groups, tried and dropped

The first release deck instantiated `driver` unchanged and picked the stepping group through
the active lines, parking the other three (groups 0 and 2 pull up, 1 and 3 down). Two runs
showed that this does not measure the release order.

| Run (schematic)                                                 | Result                                           |
|-----------------------------------------------------------------|--------------------------------------------------|
| 4f7f153, 180 ps handover, tt (build/run/after/out/release_tt)    | failed: pad p moves 1.37 mV in the 20 ps before 0.79 ns |
| dadc280, 300 ps handover, tt (build/run/after2/out/release_tt)   | spread_ps 12.06, min_gap_ps -1.09 (9.38 and 1.73 before) |
| dadc280, 300 ps handover, ss_hot (build/run/after2/out/release_ss_hot) | failed: pad p moves 0.53 mV before 2.41 ns |

A parked pre-driver holds x1 through its 1-fin static devices, so a group takes about 200 ps
to park at tt, and the data edge on the shared input couples into the parked groups' x1. The
group delays then moved by up to 3.5 ps, early on one edge and late on the other according to
which groups were parked up, and the main-tap rise put group 1 ahead of group 0. The active
lines are static in mission, so this is a property of the bench method, not a fault of the
design.

## 3. Figures before and after

The following table compares the rows' figures at 544a6ce (build/run/base/out) and after the
change (cal, deemph and rl at 4f7f153 in build/run/after/out, release at ffb2262 in
build/run/after3/out), each from `python3 bench/BENCH.py --corner CORNER FOLDER` on the
schematic.

| Bench, corner  | Figure                     | Before      | After       | CPU s before | CPU s after |
|----------------|----------------------------|-------------|-------------|--------------|-------------|
| cal, tt        | z_ohm, least and most      | 49.724, 50.755 | 49.724, 50.755 | 229.7     | 266.3       |
| cal, ss_hot    | z_ohm, least and most      | 49.815, 51.290 | 49.815, 51.290 | 273.1     | 314.5       |
| release, tt    | spread_ps, min_gap_ps      | 9.377, 1.731 | 9.377, 1.731 | 71.0       | 72.8        |
| release, ss_hot | spread_ps, min_gap_ps     | 11.455, 2.213 | 11.455, 2.213 | 74.1     | 73.3        |
| deemph, tt     | max_db, step_db, zero_db   | 7.377, 0.935, 0.000 | 7.377, 0.935, 0.000 | 22.5 | 17.7   |
| deemph, ss_hot | max_db, step_db, zero_db   | 7.544, 0.965, 0.000 | 7.544, 0.965, 0.000 | 16.6 | 18.1   |
| rl, tt         | rl_db                      | 10.417      | 10.417      | 17.3         | 15.2        |
| rl, ss_hot     | rl_db                      | 9.019       | 9.019       | 15.7         | 15.1        |

Every printed figure of the four benches is the same before and after, cal's per-seed codes,
margins and closed-loop figures included; only cpu_s differs. cal's driver deck, the one deck
of cal that changed, takes 0.3 s either way, so its 15 % more CPU comes from the closed loops,
which did not change and ran while other work shared the machine.

The release bench's unjudged variant with every group at once (`--all-at-once`, tt, one ngspice
run at a time) gave the same figures at 544a6ce and de85792 (all_spread_ps 9.718, all_min_gap_ps
2.188, 64 transitions; build/run/base/out/at_once_tt and build/run/after4/out/at_once_tt). On a
copy of 603b1a5 with tests/faults/fault_circuit.patch applied, the release bench at tt gave
min_gap_ps 0.218 (build/run/fault/out/release_tt), so release_order still catches that fault
there. The other corners of the fault were not run.
