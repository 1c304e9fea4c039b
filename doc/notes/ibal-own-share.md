# ibal: balance current a bit late (DR29)

## 1. Failure

The balancer took dm, dp and dn2 through copies of a leg's tapsel and of a whole pre-driver
(three stages at release code 1) into ibal, whose decode added input inverters, AOI22 XORs and
NOR2 enables ahead of the unit gates. Its current therefore switched about one pre-driver after
the legs, and most of a unit's charge fell in the bit after the one that keyed it. The following
table gives the own-bit share, own / (own + next) of each pattern's unit charge at code 7 and FFE
code 8, in the supply run's bit windows (schematic, `python3 bench/supply.py --shares --corner
CORNER build/run/share_base/CORNER` on the design of commit cf97ff6).

| Corner  | Own-bit current, patterns 00, 01, 10, 11 (mA) | Next-bit current (mA)  | Share, least |
|---------|-----------------------------------------------|------------------------|--------------|
| tt      | 0.69, 0.12, 0.12, 0.20                        | 1.51, 1.76, 1.91, 2.06 | 0.057        |
| ss_hot  | 0.55, -0.05, -0.03, -0.24                     | 1.64, 1.36, 1.49, 1.85 | -0.147       |
| ss_cold | 0.45, -0.04, -0.20, -0.13                     | 1.69, 1.60, 1.74, 1.95 | -0.134       |
| ff_hot  | 1.03, 0.45, 0.55, 0.58                        | 1.32, 1.62, 1.72, 1.85 | 0.218        |
| ff_cold | 1.25, 0.71, 0.80, 0.83                        | 1.14, 1.38, 1.48, 1.60 | 0.338        |

The tt and ss_hot rows were read from each run's supply.txt with build/run/reparse.py, because a
share outside 0 to 1 stops the bench. The other three are the whole supply run of that commit
(`python3 bench/supply.py --corner CORNER build/run/base_supply/CORNER` in an export of cf97ff6
under build/run/base_tree).

## 2. Fix

ibal now takes the mux outputs directly, dmb and dpb included, and its decode stands in for the
pre-driver. Each of the five inputs is a 12-fin inverter (5 N, 7 P fins), which loads the mux
output with 0.466 fC an edge against 0.487 fC for the copies it replaces at tt (0.395 against
0.425 at ss_hot, 0.573 against 0.576 at ff_cold; ngspice, build/run/exp/load/cmp_CORNER.sp).
dm and dmb, and dp and dpb, see the same inverter and the same fanout, so their loads match to
0.03 %. dn2b stays unloaded. The complements come from the mux, so only dn2 needs an inverter of
its own. AOI22 gates form tn, xn, tp and xp, and each pattern enable is a NAND2 and an inverter of
20 N and 30 P fins, four stages from dm to the 245 unit gate fins of a pattern, against a tapsel
and three stages from dm to a leg gate. The tapsel and pre-driver copies and the dummy copies on
dmb and dpb are gone. The units and their trim are unchanged.

Three decodes were tried on the supply run's unit segments at tt and ss_hot (schematic,
build/run/exp/CASE_CORNER, timing.py there). The following table gives the least share.

| Attempt | Balancer                                                                   | tt    | ss_hot |
|---------|----------------------------------------------------------------------------|-------|--------|
| 1       | tapsel copies, a two-inverter buffer in place of each pre-driver copy, old decode | 0.179 | -0.207 |
| 2       | mux outputs into 12-fin inverters, AOI22 XORs, NOR2 enables (b1)           | 0.430 | 0.104  |
| 3       | as 2 with NAND2 and inverter enables (b3, kept)                            | 0.494 | 0.178  |

## 3. Own-bit Share after the Fix

The following table gives the retimed balancer at every corner (schematic, the supply runs of
`make ibal_table` in build/run/model/choose_ibal/supply/CORNER, commit 64f0f60). The row's own
bench, `signoff sim signoff/gert.toml ibal --corner CORNER` on commit b65fdd5, gives the same
least shares within 0.004: 0.494, 0.178, 0.295, 0.597 and 0.672 at tt, ss_hot, ss_cold, ff_hot
and ff_cold, in 31 to 36 CPU s a corner.

| Corner  | Own-bit current (mA)   | Next-bit current (mA)  | Share by pattern       | Least |
|---------|------------------------|------------------------|------------------------|-------|
| tt      | 1.27, 1.01, 1.49, 1.12 | 0.82, 0.81, 1.15, 1.13 | 0.61, 0.56, 0.56, 0.50 | 0.497 |
| ss_hot  | 0.55, 0.27, 0.94, 0.42 | 1.23, 1.24, 1.69, 1.70 | 0.31, 0.18, 0.36, 0.20 | 0.179 |
| ss_cold | 0.76, 0.49, 1.03, 0.63 | 1.08, 1.07, 1.46, 1.47 | 0.41, 0.32, 0.41, 0.30 | 0.299 |
| ff_hot  | 1.58, 1.34, 1.80, 1.44 | 0.67, 0.68, 1.00, 0.96 | 0.70, 0.66, 0.64, 0.60 | 0.600 |
| ff_cold | 1.76, 1.54, 1.95, 1.62 | 0.53, 0.51, 0.81, 0.78 | 0.77, 0.75, 0.71, 0.67 | 0.674 |

The row ibal_own_share (0.8 or more at every corner) is not met. Its best figures are those of
attempt 3 above.

## 4. Why 0.8 Is out of Reach in These Windows

The supply run places a bit's window half a UI after the 50 % point of its source edge, and dm
crosses 13.6 ps after that point at tt (16.7 ps at ss_hot). For a step of current 80 % of the
charge stays in the window only if the units switch within 12.5 ps of the window's start, so
within 30 ps of dm at tt and 27 ps at ss_hot. A bare chain of three inverters from a 5-fin input
to 245 fins takes 23.5 ps at tt, 30.3 ps at ss_hot and 19.8 ps at ff_cold (FO4 9.0, 11.9 and
7.4 ps; build/run/exp/fo4), before any decode. The pattern decode adds a branching of four to
eight and the logical effort of two gates, so any balancer fed from the mux outputs at today's
load switches 30 to 45 ps after dm at tt and 43 to 68 ps at ss_hot, and its share moves with
the gate delay over the corners. The legs themselves switch 35 to 47 ps after dm at tt (group 0
to group 3 main gates) and 46 to 63 ps at ss_hot, so the retimed units now switch with the
legs, which is what the balance needs, while the windows stay where the source edge puts them.
Meeting 0.8 would take windows placed on the driver's own switching at each corner, or data for
the balancer earlier than dm. Neither was done here.

## 5. Table and Bounce

`make ibal_table` chose the table again on the model from measurements of the retimed balancer at
the five corners (model/ibal_table.txt, commit 1faff41). At FFE code 8 it holds 2, 3, 3 and 4 for
patterns 00, 01, 10 and 11, against 0, 0, 1 and 2 before, and its worst-corner model bounce is
19.64 mVpp against 33.94 mVpp with ibal off. The following table gives the bounce bench at every
corner with that table (schematic, `make bounce_variants CORNER=CORNER`, run folders
build/run/bounce_variants/CORNER, commit 1faff41), beside the same figures of the design before
(bounce-variants note, section 3).

| Figure (mVpp)                            |    tt | ss_hot | ss_cold | ff_hot | ff_cold |
|------------------------------------------|-------|--------|---------|--------|---------|
| vdd_pp_mv, table at FFE code 8           | 12.75 |  12.77 |   12.04 |  18.59 |   18.32 |
| before                                   | 13.70 |  11.17 |   12.63 |  17.52 |   17.33 |
| vdd_pp_off_mv, ibal off                  | 21.78 |  20.59 |   20.69 |  27.35 |   30.60 |
| before                                   | 17.71 |  16.22 |   16.57 |  22.90 |   26.18 |
| vdd_pp_release0_mv, every group at once  | 14.94 |  12.59 |   12.88 |  20.76 |   22.80 |
| before                                   | 15.90 |  14.07 |   15.31 |  19.30 |   21.39 |
| idle_exit_pp_mv, one group every 4 ns    |  7.71 |   6.95 |    6.60 |   9.06 |    8.70 |
| idle_exit_at_once_pp_mv                  | 10.94 |   8.69 |    9.04 |  15.70 |   15.64 |

The row supply_bounce (40 mVpp or less at the fast corners) is met at 18.59 and 18.32 mVpp. ibal
now takes 8.8 and 12.3 mVpp off the bounce at ff_hot and ff_cold, against 5.4 and 8.9 before, but
the bounce with ibal off rose by 4.1 to 4.5 mVpp at every corner. The bounce with the table is
therefore about 1 mVpp higher at the fast corners than before, 1.6 mVpp higher at ss_hot, and
0.6 to 1.0 mVpp lower at tt and ss_cold. With ibal off the decode still switches, and its
enables charge 245 unit gate fins a pattern, but the cause of the rise was not run apart. The model rates the table at 19.44 and 19.64 mVpp at ff_hot and
ff_cold, within 1.3 mVpp of the transistors. The release order, against every group at once,
lowers the bounce by 2.2 mVpp at ff_hot, 4.5 at ff_cold, 2.2 at tt and 0.8 at ss_cold, and
raises it by 0.2 mVpp at ss_hot. The five corners took 3,272 CPU s.

## 6. Lane

The lane at ff_cold with the new table (schematic, `python3 bench/lane.py lane --corner ff_cold
build/run/lane/ff_cold` on commit b65fdd5, 709 CPU s) compared 254 bits with 0 errors, and
dm_skew_ps is 0.08 ps (1.5 or less). The following table gives its figures beside the lane of the
design before (README, results at ff_cold).

| Figure                         | Retimed balancer | Before |
|--------------------------------|------------------|--------|
| errors, of 254 bits            | 0                | 0      |
| eye_height_mv                  | 129.22           | 130.01 |
| eye_width_ui                   | 0.796            | 0.796  |
| latency_ui                     | 31.81            | 31.80  |
| dm_jitter_pp_ps                | 2.50             | 2.52   |
| dm_skew_ps                     | 0.08             | 0.08   |
| pj_per_bit                     | 0.3608           | 0.334  |
| model_error_pct                | -0.09            | -0.69  |

The energy a bit rises by 8 %, because the new table's codes (2, 3, 3 and 4 against 0, 0, 1 and
2) sink more current from vddd. bench/mux41_tb.sp, now loaded by ibal itself on every output but
dn2b, gives dm_skew_ps 1.02 and dm_jitter_pp_ps 1.30 at tt with no mismatched bit
(build/run/mux41_tb/tt).
