# replica and sa_comp: powered down outside calibration

The replica and the comparator drew from vdd at all times. The PU replica over Rref and the PU
copy over the PD replica each carry about vdd/800, the reference ladder vdd/4 kohm, and the
comparator's bias and preamps 140 to 310 uA. Together that is 1.23 to 1.83 mW, or 0.077 to
0.115 pJ a bit at 16 Gb/s, which the lane's energy figure (8:4 stage to the pads) does not
include. Both blocks now take an enable, en, which the logic drives from seq's new output
cal_active.

## 1. Design

en high leaves both blocks as they were. en low cuts every DC path as follows.

| Path                           | Cut by |
|--------------------------------|--------|
| PU replica and PU copy legs    | data gates on enb (at vss while on, as the tied gates were) |
| PD replica legs                | data gates on enh (at vdd while on) |
| Reference ladder               | 2816-fin PMOS header and 2048-fin NMOS footer |
| Rref through the PU select     | PU select pair gated by en (pu_on = sel low and en high) |
| Comparator bias                | 64-fin PMOS header over Rbias, nb held at vss, so both preamp tails are off |
| StrongARM tail and precharge   | clock pass gate, ck = clk while on and held at vss while down |

cmp_in and cmp_ref are parked at vdd by two 1-fin PMOS, q low and qb high by a NAND in place of
the sn buffer (the sp buffer carries the same devices, tied on and off). Every new FinFET comes
after the old ones in each subcircuit, so a mismatch seed gives the old devices the same
offsets as before.

The header and footer add 2.1 to 4.5 ohm to a ladder of 1 kohm units, which moved the PU
crossing by -0.22 to -0.58 codes (replica_tb, five corners). The two end units are now 3.2 ohm
short, the middle of the switches' range over corners, and the PMOS has 1.375 times the NMOS
fins so that ref12 stays at vdd/2.

cal_active is a flop in seq, high from reset through SEQ_POWER_WAIT, SEQ_CAL_PU and SEQ_CAL_PD.
At power-on the blocks are therefore on for the 32-cycle power wait, as before. After a
restart from idle they come on with the PU search, 8 clk1 cycles before its first decision.

## 2. Figures

The following table gives the draw of both blocks at the balance codes, before (cf97ff6, a
5 ns transient with the SR latch started resolved, build/run/cal_power_before) and after the
change (`bench/run_deck.sh bench/cal_power_tb.sp CORNER build/run/cal_power_tb/CORNER`). All
figures are from the schematic. Down figures are the largest 10 ns average of four windows of
the transient (clock low, clock high, PD select, end), 50 to 200 ns after en falls.

| Corner  | Before, replica + comparator (uA) | Before (mW, pJ/bit) | On after (uA)  | Down after, replica + comparator (nA) | Down (uW, fJ/bit) |
|---------|-----------------------------------|---------------------|----------------|---------------------------------------|-------------------|
| tt      | 1923 + 196.1                      | 1.483, 0.0927       | 1923 + 195.1   | 38.9 + 37.8                           | 0.054, 0.0034     |
| ss_hot  | 1715 + 153.2                      | 1.242, 0.0776       | 1715 + 152.2   | 517.2 + 43.6                          | 0.373, 0.0233     |
| ss_cold | 1712 + 139.1                      | 1.231, 0.0769       | 1713 + 138.4   | 1.6 + 46.6                            | 0.032, 0.0020     |
| ff_hot  | 2183 + 290.2                      | 1.818, 0.1136       | 2183 + 288.7   | 1076 + 88.3                           | 0.856, 0.0535     |
| ff_cold | 2183 + 269.3                      | 1.802, 0.1126       | 2183 + 268.1   | 24.6 + 48.3                           | 0.054, 0.0034     |

At the cold corners and tt the down figures are tens of nA and some windows read negative, so
they are the slow discharge of nodes left between off devices rather than DC leakage, an upper
bound of the order of 0.1 uA. While down, cmp_in and cmp_ref sat within 5 mV of vdd, q within
2 uV of vss and qb at vdd, with the clock low and high. Eight ns after en rises, the replica's
input difference was within 0.07 to 0.48 uV of its value 52 ns later and the second preamp's
output within 0.014 to 0.132 mV (under 5 uV at the input).

Calibration with the blocks enabled is unchanged within the runs' resolution. The comparator
gained 4 to 6 ps of decision time from its clock pass gate. The following table compares the
figures of this change (schematic, standalone runs `python3
bench/comp.py --corner CORNER build/run/comp/CORNER` and `python3 bench/cal.py --corner CORNER
build/run/cal/CORNER`) with the datasheet's figures of the `.ci/run` on e20f6e0.

| Figure                             | tt before | tt after      | ss_hot before | ss_hot after  | ff_cold before | ff_cold after |
|------------------------------------|-----------|---------------|---------------|---------------|----------------|---------------|
| comp.offset_sigma_mv               | 0.648     | 0.648         | 0.685         | 0.686         | 0.637          | 0.636         |
| comp.decision_small_ps             | 125.1     | 129.3         | 175.3         | 181.1         | 96.5           | 99.7          |
| cal.z_ohm, least to greatest       | 49.43 to 50.74 | 49.74 to 50.81 | 50.04 to 51.40 | 49.84 to 51.32 | not run   | not run       |
| pcode found                        | 50 to 53  | 50 to 53      | 107 to 111    | 107 to 112    | not run        | not run       |
| ncode found                        | 45 to 48  | 46 to 47      | 87 to 90      | 87 to 91      | not run        | not run       |
| cal_fail_count of 16               | 0         | 0             | 0             | 0             | not run        | not run       |

The replica's balance without mismatch (replica_tb) kept every code but one: at ss_cold the PD
crossing moved from 76.98 to 77.01, so ncode went from 77 to 78. The PU crossings moved by
-0.19 to +0.13 codes and the PD crossings by -0.02 to +0.07 codes at the same pcode. The
comparator's draws in cal's decks follow 14 new replica devices, so a seed's comparator offsets
there differ from before, which accounts for most of the code spread above.

## 3. Failures met on the way

Parked at vss, the comparator's inputs turned its Miller dummies off, and the operating point of
the powered-down deck failed outright (true gmin and source stepping too), at the dummies'
internal nodes (xcmp.nna#di, nnb#di). This is the open find about the dummies, made fatal, so
the inputs are parked at vdd and the PU select is gated so that no current flows into Rref.

With the blocks down, the operating point still does not solve, because slot nodes, the ladder
and the dummies sit between off devices. The deck therefore reads the down figures in a
transient from the powered state. That transient stopped on a time step too small as en fell,
with the trapezoidal rule and with gear alone, and runs with gear, abstol 1e-10 and chgtol
1e-18. No bench needs a powered-down operating point: cal_active is high from reset, and every
other deck ties en high.

The first clock gate was a NAND and an inverter. It added 13 to 17 ps to comp's decision time
(build/run/comp_nandgate), and cal at ss_hot stopped on a trip run of seed 1987 (PD, wide
search) with a time step too small and q and qb undecided at 0.5 ns, within 20 uV of the trip
point (build/run/cal_nandgate/ss_hot). With a pass gate in its place the same bench passed
(build/run/cal/ss_hot). Whether the gate delay alone caused that stop was not traced further.

"No bench needs a powered-down operating point" was wrong for the closed loop. In the cal bench's
d_cosim deck the dac bridge gives cal_active as 0 until the logic's first output, so the
operating point saw the replica and sa_comp powered down. Gmin and source stepping then failed
at ss_cold on seed 1543, in the usual run and in its gear rerun, and the two-core `.ci/run` on
6a3f925 ended with the cal bench stopped there (schematic). The other closed loops of that run
and of the earlier cal runs had solved, after gmin stepping. 70dcee2 starts the closed loop's
operating point with `.ic v(cal_active)` at vdd, the flop's reset level. The same deck then
solved after dynamic gmin stepping and found codes 90 and 80 (by hand in a copy of the run's
folder), and the cal bench ran at all five corners with no failed seed
(build/run/integ/cal2, and the eight-core `.ci/run` on 70dcee2).
