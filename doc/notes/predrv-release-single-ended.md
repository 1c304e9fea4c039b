# predrv: release step on one edge only, seen single-ended (DR27)

## 1. Design

Each pre-driver carries its release load on the first-stage node x1. A release bit now switches
two MOS gates onto x1: an NMOS whose channel node is pulled to vss, and a PMOS whose channel node
is pulled to vddd. The NMOS gate holds charge only while x1 is above its threshold and the PMOS
only while x1 is below vddd less its threshold, so x1's fall sees the NMOS over most of its swing
and the PMOS over the end of it, and its rise the other way round. With equal fins both edges
take about the same step. The PMOS switches are driven by the complement of the release bit,
which two 1-fin inverters make inside predrv from rel0 and rel1, so the port list and the
parameters of predrv are unchanged.

```
                  x1 (first-stage output)
                  |
       +----------+-----------+------------------+------------------+
       |          |           |                  |                  |
     Ncap0      Ncap1       Ncap0p             Ncap1p             stage 2
     6 fins     13 fins     6 fins             13 fins
       | c0       | c1        | d0                 | d1
     Nsw0       Nsw1        Nsw0p              Nsw1p
     4, rel0    8, rel1     6, rel0b           10, rel1b
       |          |           |                  |
      vss        vss         vddd               vddd

     rel0 --[inv 1/1]-- rel0b        rel1 --[inv 1/1]-- rel1b
```

The following table gives the load fins a code (NMOS plus PMOS gate fins switched onto x1).

| Code | Bits on     | Load fins on x1 | Gate step at ss_hot, fall and rise (ps) | At ff_cold (ps) |
|------|-------------|-----------------|-----------------------------------------|-----------------|
| 0    | none        | 0               | 0, 0                                    | 0, 0            |
| 1    | rel0        | 6 + 6           | 3.41, 3.57                              | 2.66, 2.40      |
| 2    | rel1        | 13 + 13         | 8.40, 8.84                              | 6.31, 5.66      |
| 3    | rel0, rel1  | 19 + 19         | 11.62, 12.27                            | 8.81, 7.95      |

The gate steps come from a characterisation deck outside the project's benches (one main
pre-driver behind tapsel, its group-0 leg as the load, the pad held at vdd/2 through 50 ohm,
schematic). Code 2 steps about 2.4 times as far as code 1, not twice, because group 1's chains
land late against group 2's on falling pad edges (section 3). The stack nodes n1 and p1 of the
first stage now carry 0.15 fF times wire_scale like every other net of predrv, and so do the new
nets rel0b, rel1b, d0 and d1.

## 2. Failure

The NMOS-only loads delayed x1's fall by 9.9 ps and its rise by 3.2 ps from code 0 to code 3 at
ss_hot (10.78 and 4.23 ps on the characterisation deck), so every pad's rising edge took the full
release step and its falling edge about a third of it. The release bench took only
v(padp) - v(padn), which averaged the two edges and printed 10.98 ps at ss_hot. Judged single-ended with the same loads, the bench now fails the
release rows at four corners, and every group's release moved the pads' common mode by 5.3 to
6.4 ps.

## 3. Sizing

The loads were sized on the characterisation deck first and then on the release bench. With
code 1 at 6 + 5 fins and code 2 at 10 + 9 fins (switches 4, 5, 6 and 8 fins), the release bench
gave single-ended spreads of 7.62 to 8.23 ps at ss_hot and a least gap of 0.58 ps at ff_cold
(`python3 bench/release.py --corner CORNER build/run/size1/CORNER`, schematic, uncommitted state
on 9caa704). The gaps from group 1 to group 2 on falling pad edges were 0.58 to 1.12 ps on both
taps and pads, and every gap under 1 ps was one of them, while the gaps from group 0 to group 1
on the same edges were 2.0 to 2.6 ps, because group 1's chains are slow on that edge. Code 2 was therefore raised to 13 + 13
fins and code 1 to 6 + 6, which gave the figures of section 4.

The stretch row (every gap 2 to 4 ps) is out of reach with loads in predrv alone. The gaps differ
by tap and direction with the chains' own delays in drv_side, so at ss_hot they span 2.21 to
5.65 ps and at ff_cold 1.72 to 4.04 ps, both wider than the 2 ps window.

## 4. Figures

The release bench judges each pad single-ended, both taps and both directions, and prints the
worst of both pads (`python3 bench/release.py --corner CORNER FOLDER`, schematic). The old figures
come from the loads of cf97ff6 under the new bench (build/run/release_old/CORNER), the new ones
from 2d42981 (build/run/release_final/CORNER). The following table gives both.

Each cell gives the old figure, then the new. offset_move_ps is the largest change of the pad p
to pad n delay from group 0 to group 3, a common-mode step at the pads on every release.

| Figure (ps unless stated)       |              tt |          ss_hot |         ss_cold |          ff_hot |         ff_cold |
|---------------------------------|-----------------|-----------------|-----------------|-----------------|-----------------|
| spread_ps, worst of both pads   |  12.21 /   9.38 |  13.63 /  11.46 |  12.96 /  10.19 |  11.91 /   8.93 |   4.59 /   6.89 |
| min_gap_ps, worst of both pads  |   1.09 /   1.73 |   1.67 /   2.21 |   1.34 /   1.87 |   0.91 /   1.84 |   0.63 /   1.72 |
| spread_padp_ps                  |  12.21 /   9.38 |  13.63 /  11.22 |  12.96 /  10.19 |  11.90 /   8.93 |   4.59 /   6.89 |
| spread_padn_ps                  |  11.91 /   9.00 |  13.55 /  11.46 |  12.89 /  10.08 |  11.91 /   8.88 |   4.71 /   7.04 |
| Narrowest of the eight spreads  |   6.12 /   8.44 |   7.94 /  10.37 |   7.58 /   9.54 |   5.04 /   7.85 |   4.59 /   6.89 |
| Widest of the eight spreads     |  12.21 /   9.38 |  13.63 /  11.46 |  12.96 /  10.19 |  11.91 /   8.93 |  11.03 /   8.04 |
| Widest gap_ps                   |   5.11 /   4.83 |   5.77 /   5.65 |   5.61 /   5.49 |   4.73 /   4.30 |   4.49 /   4.04 |
| offset_move_ps                  |   5.97 /   0.69 |   5.47 /   0.66 |   5.31 /   0.31 |   6.43 /   0.50 |   6.34 /   1.00 |
| CPU s                           |   54.8 /   58.5 |   55.8 /   67.3 |   53.4 /   66.7 |   48.8 /   62.0 |   52.8 /   62.3 |

With the old loads the single-ended bench fails release_spread at ss_hot (13.63 ps) and ss_cold
(12.96 ps) and release_order at ff_hot (0.91 ps) and ff_cold (0.63 ps). The old ff_cold spread
prints 4.59 ps because that falling-edge spread has less margin than the rising one of 11.03 ps.
With the new loads every corner meets both rows, with 1.04 ps to spare on the spread at ss_hot and
0.72 ps on the least gap at ff_cold. The eight spreads of a corner now lie within 1.15 ps of
each other, against up to 6.44 ps before. The stretch row is missed at every corner (widest gap
4.04 to 5.65 ps, section 3). The replica codes were 52/46, 110/89, 90/77, 22/22 and 13/15
(pcode/ncode, tt to ff_cold).

## 5. Every Group at Once

DR37 asks for the group spread with every group switching together. `make release_variants`
runs the release bench with `--all-at-once` at every corner: every group's main input follows
one PRBS7 stream at FFE code 0, and each group's crossing is read at its main leg gate, pad p's
from side p's gates and pad n's from side n's. No row judges it. A single 8.4 ns run of the
128 bits stopped with "timestep too small" at the breakpoint of bit 127 at tt and ss_hot, and
with the old loads too (build/run/release_variants/tt/expOld), at bit 127 again when the data
was shifted by 7 ps, and at the end of the run with 127 bits. The period now runs in two parts
of 4.4 and 4.9 ns, the second with eight bits of lead-in whose transitions the first part
measured. The following table gives the figures (build/run/release_variants/CORNER, schematic,
FINAL_COMMIT).

| Figure (ps unless stated)     |      tt |  ss_hot | ss_cold |  ff_hot | ff_cold |
|-------------------------------|---------|---------|---------|---------|---------|
| all_spread_ps                 |    9.72 |   12.01 |   10.96 |    9.28 |    7.50 |
| all_min_gap_ps                |    2.19 |    1.38 |    1.87 |    2.17 |    2.10 |
| all_spread_padp_ps            |    9.71 |   12.01 |   10.96 |    9.28 |    7.50 |
| all_spread_padn_ps            |    9.72 |   12.01 |   10.96 |    9.28 |    7.50 |
| Pad p rising, spread range    | 9.03 to 9.71 | 7.83 to 11.60 | 9.15 to 10.96 | 8.80 to 9.28 | 8.53 to 8.71 |
| Pad p falling, spread range   | 8.25 to 9.23 | 7.25 to 12.01 | 7.98 to 10.57 | 8.12 to 8.87 | 7.50 to 7.83 |
| Transitions                   |      64 |      64 |      64 |      64 |      64 |
| CPU s                         |     222 |     209 |     184 |     187 |     197 |

Pad n's ranges equal pad p's within 0.02 ps. With every group switching at once the spread
moves with the pattern, by up to 4.8 ps at ss_hot, where a group's delay after a single bit
differs from its delay after a long run. The widest spread, 12.01 ps at ss_hot, falls inside the
release_spread limits, but no row judges this case. The make target took 16.7 minutes and
999 CPU s for the five corners, one corner after another.

## 6. Leg Gate Edges, De-emphasis and Return Loss

The release loads sit on x1 of every pre-driver, so they reach the leg gate edges. The driver
bench's transient, leg gate edge, pad edge and supply sections were run alone (bench/driver_tb.sp
with the code sweep and de-emphasis sections left out and the code sources set to the release
bench's replica codes, 52/46 at tt and 110/89 at ss_hot), on the old loads of cf97ff6 and the new
ones of 237c140 (build/run/edges/CORNER_old and CORNER_new, schematic). The following table gives
the figures.

| Figure                                  | tt, old    | tt, new    | ss_hot, old | ss_hot, new |
|-----------------------------------------|------------|------------|-------------|-------------|
| Largest gate skew within a group (ps)   | 0.99       | 0.94       | 1.28        | 1.23        |
| Largest rise against fall, any gate (%) | 14.1       | 14.6       | 13.0        | 11.2        |
| Gate 20 to 80 % edges (ps)              | 6.5 to 10.1 | 6.6 to 10.2 | 8.7 to 12.9 | 8.8 to 12.9 |
| Pad rise and fall, 20 to 80 % (ps)      | 11.97, 11.56 | 12.20, 11.64 | 15.13, 14.77 | 15.69, 15.29 |
| Differential spread, rising pad p (ps)  | 7.31       | 8.22       | 9.04        | 10.51       |
| vddd peak to peak on 1010 (mV)          | 18.56      | 19.07      | 11.29       | 11.33       |

The skew (2 ps or less) and rise against fall (within 15 %) of DR22 hold at both corners. The
pad edge is the edge of all four groups stepping together, so it lengthens with the release
spread, by about 0.38 ps for each picosecond of differential spread at ss_hot. It is over the
15 ps budget at ss_hot with the new loads (15.69 ps rising) and was already over it with the old
ones on the same deck and codes (15.13 ps). Bringing it under 15 ps would need a differential
spread of about 8.4 ps at ss_hot, about 20 % smaller loads, which by the characterisation deck's
steps would leave a least gap near 1.2 ps at ff_cold against release_order's 1 ps (an estimate,
not run on the release bench). The loads were left
as they are, and the pad edge at ss_hot stays open. The whole driver bench was not run to the
end: at tt its transient's operating point failed gmin and source stepping after the code
sweep, and the run was stopped after 9 minutes in ngspice's transient operating point.

The de-emphasis and return-loss benches were run at ss_hot and ff_cold on a4a2000 and on the old
loads of cf97ff6 (`python3 bench/deemph.py --corner CORNER FOLDER` and the same for rl.py,
schematic, folders build/run/deemph/CORNER and build/run/rl/CORNER, the old ones under
build/run/deemph_old and build/run/rl_old). The following table gives their figures. The
de-emphasis levels are operating points, which the release loads do not reach.

| Figure                         | ss_hot, old | ss_hot, new | ff_cold, old | ff_cold, new | Limit        |
|--------------------------------|-------------|-------------|--------------|--------------|--------------|
| max_db, code 8 (dB)            | 7.5442      | 7.5442      | 7.2392       | 7.2392       | 6 or more    |
| step_db (dB)                   | 0.9654      | 0.9654      | 0.9362       | 0.9362       | 1.2 or less  |
| zero_db (dB)                   | 0.0000      | 0.0000      | 0.0000       | 0.0000       | within 0.1   |
| rl_db (dB)                     | 9.0186      | 9.0186      | 11.1397      | 11.1643      | 8 or more    |
| deemph CPU s                   | 10.9        | 17.0        | 15.9         | 20.0         |              |
| rl CPU s                       | 10.4        | 12.4        | 11.9         | 14.2         |              |

With the PMOS loads the operating points first fell into gmin stepping on the new devices, and
deemph took 229 CPU s at ss_hot. The nodesets that rl.nodesets and measure.driver_nodesets give
every pre-driver now start the loads' channel nodes at their rails and, from the deck's release
codes, the two complements at their levels (measure.release_nodesets). With the channel nodes
alone deemph took 60 CPU s at ss_hot and 27 Newton iterations a point against 9, and with the
complements 17 CPU s. The impedance sweep of the block measurement still takes more than before,
25.7 CPU s at ss_hot against 16.8 (build/run/imp_new3 and imp_old, same codes), with singular
matrix warnings on the load devices on both. The cal bench's driver decks take the same
nodesets and were not run here.

## 7. Planted Fault

tests/faults/fault_circuit.patch swaps rel0 and rel1 on group 1's main pre-driver, so its main
legs take the code-2 load and switch with group 2. The patch still applies unchanged (its context
in drv_side.sp did not move). On a copy of the tree at 237c140 with the patch applied
(build/fault_copy), the single-ended release bench gave the figures below (schematic, run
folders build/run/fault_circuit/CORNER).

| Corner  | min_gap_ps | Where                               | spread_ps | CPU s |
|---------|------------|-------------------------------------|-----------|-------|
| ff_cold | -0.06      | pad p fall, main tap, groups 1 to 2 | 6.89      | 56.1  |
| ss_hot  | 0.77       | pad p fall, main tap, groups 1 to 2 | 11.46     | 62.6  |

release_order (1 ps or more) catches the fault at both corners, by -0.06 ps at ff_cold. The other
three corners were not run with the fault.
