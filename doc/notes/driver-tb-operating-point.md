# driver_tb: operating points after the paired release loads

Since the release loads became NMOS and PMOS pairs (doc/notes/predrv-release-single-ended.md),
bench/driver_tb.sp had no nodesets for the pre-drivers' new nodes. Its transient operating point
at tt failed gmin and source stepping, and its 128 operating points of the code sweep fell to
gmin or source stepping one by one: on 8b20703, with nodesets for the parking stages and the
release loads only, the sweep at tt had done 10 codes after 9.5 minutes (build/run/driver_tb/tt,
stopped). The figures below are from the schematic.

## 1. Cause

Every `op` of the deck starts afresh. A release load whose switch is off, a trim slot whose
enable and data devices are both off and the internal nodes of those devices leave the first
Newton matrix singular, so each point went through dynamic and then true gmin stepping, and
some through source stepping. The transient starts in the opposite data state from the sweep
(side P low), so it gains nothing from the sweep's solutions.

## 2. Fix

Three changes to the deck, each tried alone first.

| Change | Run | Result |
|--------|-----|--------|
| Nodesets for the parking stages (n1, p1, up), the release loads' channel nodes (c0, c1, d0, d1) and the release bits' complements at codes 0 to 3, which hold in every data state | build/run/driver_tb/tt on 8b20703 | transient operating point still by source stepping after gmin stepping failed (build/run/dtb_try/tranop_tt, a copy with the transient alone) |
| `.ic` on every tapsel output, x1, x2, balance node and leg gate at the transient's starting levels (side P low, side N high, FFE code 0) | build/run/dtb_try/tranop_ic_tt | transient operating point solved directly, 8.4 CPU s with 200 ps of transient |
| Code sweep as one `dc` sweep of pcode (ncode following it), with each code bit a B source that ramps over half a code between codes | build/run/dtb_try/sweep_g_tt, sweep_g_ss_hot | 36 CPU s at tt and 62 s at ss_hot for all 128 codes; with plain floor() bits the sweep lost the solution at the carry from 31 to 32 at ss_hot and fell to a transient operating point (sweep_b_ss_hot) |

The `.ic` levels are rails of static logic nodes, so releasing them at the first time step moves
nothing. Slot shunts to the rails (as in measure.py), `itl2=200` and looser vntol and abstol
did not carry the plain-bit sweep past the carry (sweep_a to sweep_f in build/run/dtb_try).

The six settled-level operating points of the de-emphasis section stayed slow: at tt the first
of them was still in source stepping after 5 minutes, having failed dynamic and true gmin
stepping (build/run/driver_tb4 on 2ee406e, stopped). Walking the six states in a second dc sweep
with ramped selects and post inputs stalled in gmin and source stepping at the first state step
at tt and ss_hot (build/run/dtb_try/driver_tb_statesweep.sp), and nodesets of every node at the
sweep's first point did not help there. The section was taken out of the deck (11e9724). The
same levels at every FFE code come from the deemph bench, whose operating points solve from
nodesets of every node in under a second, and the deck keeps the sweep's codes for its
transient.

## 3. Result

The deck at 11e9724 runs clean at all five corners (exit 0, no error line) with
`bench/run_deck.sh bench/driver_tb.sp CORNER build/run/driver_tb4/CORNER`, one ngspice thread a
corner. Each run still prints singular-matrix warnings on the internal nodes of the release-load
devices, and the first point of the code sweep takes dynamic gmin stepping (at ss_hot also one
source-stepped point near code 2), but no point falls to a transient operating point. The
following table gives its figures on the schematic. The spread and gaps are taken on the
differential pad, and the release rows are judged on the release bench, not here.

| Figure           |       tt |   ss_hot |  ss_cold |   ff_hot |  ff_cold |
|------------------|----------|----------|----------|----------|----------|
| code_pu_50       |       53 |      113 |       94 |       21 |       12 |
| code_pd_50       |       46 |       90 |       80 |       20 |       13 |
| z_pu_ohm         |    49.92 |    50.06 |    49.92 |    49.98 |    50.01 |
| z_pd_ohm         |    50.15 |    50.11 |    49.91 |    50.15 |    50.16 |
| spread_ps        |     8.26 |    10.69 |     9.73 |     7.97 |     6.68 |
| gap_01_ps        |     2.87 |     3.43 |     3.29 |     2.83 |     2.14 |
| gap_12_ps        |     3.14 |     4.15 |     3.64 |     2.82 |     2.42 |
| gap_23_ps        |     2.25 |     3.11 |     2.80 |     2.31 |     2.13 |
| rise_20_80_ps    |    12.21 |    15.68 |    14.10 |    11.24 |    10.15 |
| fall_80_20_ps    |    11.65 |    15.27 |    13.73 |    10.42 |     9.49 |
| swing_tran_mvpp  |   694.62 |   656.20 |   657.40 |   736.26 |   736.01 |
| vddd_pp_1010_mv  |    19.11 |    11.47 |    10.94 |    21.83 |    19.17 |
| g0_skew_ps       |     0.32 |     0.56 |     0.68 |     0.41 |     0.30 |
| g1_skew_ps       |     0.93 |     1.24 |     1.68 |     0.45 |     0.51 |
| g2_skew_ps       |     0.52 |     0.71 |     0.90 |     0.94 |     0.80 |
| g3_skew_ps       |     0.80 |     0.85 |     0.78 |     1.15 |     0.86 |
| g0_rise_fall_pct |    10.87 |     5.18 |     7.11 |    10.55 |    16.07 |
| g1_rise_fall_pct |     4.61 |    10.75 |     6.97 |     3.25 |     9.55 |
| g2_rise_fall_pct |    14.59 |    11.47 |    11.02 |    14.03 |    19.58 |
| g3_rise_fall_pct |    14.67 |     9.53 |    11.39 |    13.63 |    18.75 |
| CPU s            |   247.19 |   201.94 |   209.80 |   158.25 |   178.30 |

The pad edges at ss_hot (15.68 and 15.27 ps) agree with the open item pad_edge_ss_hot. The
FFE gate of g1ffe7 rises 1.24 ps after its main gate at ss_hot and 1.68 ps at ss_cold, against
the 1.1 ps at tt and ss_hot that drv_side.sp's sizing comment gives.

## 4. Deck on driver.sp

The deck now includes spice/driver.sp and places one `driver` instance (Xdrv), so its two sides
take their wiring from driver.sp and no longer from lines of their own (DR39). The release
codes are 0 to 3 on g0rel to g3rel and every active line is tied to vddd, as before. One source
buffer drives each of dm, dmb, dp and dpb, at four times the old one-group buffer's fins
because each input now loads all four groups of a side. The nodesets and `.ic` levels are those
of section 2 with their node names under xdrv.

Because driver.sp ties the four groups of a side to one data input, a group can no longer be
stepped alone. The per-group delays, gaps and spread (delay_g*_ps, gap_*_ps, spread_ps,
ffe_skew_g*_ps) were taken out, and the release order is left to bench/release.py. The leg gate
edges are now timed on the common step at 2.7 ns (gates fall) and 3.2 ns (gates rise), which is
also the pad edge, with every group switching together. The deck adds delay_ps, dm's rise to
the pad's 50 % crossing.

All five corners ran clean (exit 0, no error line) on commit f2d736b with
`taskset -c 2,3 bench/run_deck.sh bench/driver_tb.sp CORNER build/run/driver_tb/CORNER`, two
corners at a time. Every corner took dynamic gmin stepping at the sweep's first point and at
the transient's operating point. At ss_cold the first point went on to source stepping after
gmin stepping failed, and one later sweep point (near code 32) took dynamic gmin stepping, as
did one at ff_hot. No point fell to a transient operating point. The supply figures were given a
start value that no measurement gives and an error line on d9d309e, and the deck at tt on that commit
(build/run/driver_tb_supply/tt) printed the same figures to the last digit. The following
table gives the figures on the schematic, with the value of section 3 (11e9724) in brackets
where there is one.

| Figure           |            tt |        ss_hot |       ss_cold |        ff_hot |       ff_cold |
|------------------|---------------|---------------|---------------|---------------|---------------|
| code_pu_50       |     53 (53)   |    113 (113)  |     94 (94)   |     21 (21)   |     12 (12)   |
| code_pd_50       |     46 (46)   |     90 (90)   |     80 (80)   |     20 (20)   |     13 (13)   |
| z_pu_ohm         | 49.92 (49.92) | 50.06 (50.06) | 49.92 (49.92) | 49.98 (49.98) | 50.01 (50.01) |
| z_pd_ohm         | 50.15 (50.15) | 50.11 (50.11) | 49.91 (49.91) | 50.15 (50.15) | 50.16 (50.16) |
| rise_20_80_ps    | 11.91 (12.21) | 15.08 (15.68) | 13.74 (14.10) | 10.61 (11.24) |  9.76 (10.15) |
| fall_80_20_ps    | 11.86 (11.65) | 15.51 (15.27) | 13.97 (13.73) | 10.57 (10.42) |  9.60 (9.49)  |
| swing_tran_mvpp  | 696.0 (694.6) | 658.6 (656.2) | 660.0 (657.4) | 736.5 (736.3) | 736.7 (736.0) |
| delay_ps         |         53.55 |         71.19 |         66.19 |         46.66 |         42.66 |
| vddd_pp_1010_mv  | 18.50 (19.11) | 10.01 (11.47) |  9.46 (10.94) | 23.90 (21.83) | 20.51 (19.17) |
| idd_1010_ma      |          5.82 |          5.53 |          5.39 |          6.40 |          6.22 |
| g0_skew_ps       |  0.31 (0.32)  |  0.47 (0.56)  |  0.61 (0.68)  |  0.39 (0.41)  |  0.29 (0.30)  |
| g1_skew_ps       |  0.91 (0.93)  |  1.14 (1.24)  |  1.57 (1.68)  |  0.43 (0.45)  |  0.56 (0.51)  |
| g2_skew_ps       |  0.56 (0.52)  |  0.74 (0.71)  |  0.95 (0.90)  |  0.91 (0.94)  |  0.74 (0.80)  |
| g3_skew_ps       |  0.81 (0.80)  |  1.01 (0.85)  |  0.77 (0.78)  |  1.14 (1.15)  |  0.88 (0.86)  |
| g0_rise_fall_pct | 10.21 (10.87) |  8.22 (5.18)  |  4.97 (7.11)  | 11.27 (10.55) | 16.52 (16.07) |
| g1_rise_fall_pct |  6.24 (4.61)  | 15.69 (10.75) | 11.15 (6.97)  |  3.57 (3.25)  |  9.25 (9.55)  |
| g2_rise_fall_pct | 13.11 (14.59) | 16.04 (11.47) | 10.28 (11.02) | 13.02 (14.03) | 18.86 (19.58) |
| g3_rise_fall_pct | 13.23 (14.67) | 14.23 (9.53)  |  9.05 (11.39) | 12.93 (13.63) | 18.23 (18.75) |
| wall s           |           148 |           108 |           299 |           201 |           211 |

The codes and impedances are unchanged, and every within-group skew is within 0.16 ps of
section 3 (g3 at ss_hot, 1.01 against 0.85 ps). The pad fall moved by 0.11 to 0.24 ps. The pad
rise is 0.30 to 0.63 ps faster at every corner, which is the bench and not the driver: the old
deck stepped group 3 alone at 2.1 and 2.4 ns, and vddd was still recovering from it when every
group stepped at 2.7 ns. Two copies of the deck with vddd probes at ss_hot (build/run/dtb_probe,
old deck from f2d736b's parent, which gives section 3's figures again) show vddd falling from
670.0 to 661.4 mV over 2.5 to 2.69 ns in the old deck and dipping to 649.4 mV during the rise,
against a flat 663.4 mV and a dip to 653.6 mV in the new one. vddd_pp_1010_mv moves by up to
2.1 mV for the same reason, because the 1010 window starts 1.3 ns after the last lone step of
the old deck.

The gate rise/fall mismatch moved by up to 5 points (g1 at ss_hot, 15.69 against 10.75 %).
Each group's gates were timed before on a step of that group alone and are now timed with all
four groups drawing from vddd at once. At ss_hot the gate rises became 0.4 to 1.0 ps slower and
the falls up to 0.54 ps slower (build/run/driver_tb/ss_hot against
build/run/dtb_probe/old_ss_hot), so the mismatch grew where rise was already the slower edge and
shrank where fall was. These are the driver's real operating conditions, since the four groups
switch on the same data edges.

## 5. A slip in driver.sp

The slip of doc/notes/driver-wiring-slip.md was made again on a copy of commit f2d736b (git
archive into build/run/slip/src, never in the tree): XsideN takes ncode0 to ncode6 on its pcodeb
pins and pcodeb0 to pcodeb6 on its ncode pins (build/run/slip/driver_slip.patch). The deck ran
there at tt with `taskset -c 2,3 bench/run_deck.sh bench/driver_tb.sp tt
../out/driver_tb_tt` (folder build/run/slip/out/driver_tb_tt), against build/run/driver_tb/tt
of section 4. The following table gives the figures that moved, on the schematic.

| Figure           | Unslipped | Slipped |
|------------------|-----------|---------|
| code_pd_50       |        46 |      80 |
| z_pd_ohm         |     50.15 |   49.88 |
| z_pd_code0_ohm   |     71.53 |   32.79 |
| z_pd_code127_ohm |     32.88 |   72.17 |
| min_step_pd_ohm  |      0.14 |   -0.68 |
| max_step_pd_pct  |      0.93 |   -0.43 |
| swing_tran_mvpp  |     696.0 |   722.6 |
| idd_1010_ma      |      5.82 |    6.06 |
| vddd_pp_1010_mv  |     18.50 |   19.28 |

The pull-down impedance on pad n now rises with the code, so its code nearest 50 ohm jumps and
the step figures turn negative. The pull-up code and impedance on pad p stay within 0.05 ohm.
The leg gate figures of side P move by at most 0.16 ps (edges) and 0.02 ps (skews), and the pad
edges by 0.08 ps, as expected, because the trim codes do not reach the pre-drivers. The
slipped run took 1023 s of wall time against 148 s, with source stepping at the transient's
operating point. Before this change the deck wired its own sides and would not have seen the
slip.
