# Crossed Corners

The five locked corners pair the slow process with low supply and slow passives, and the fast
process with high supply and fast passives. The crossings below take the other combinations that
the specification's ranges allow (0.70 V +-5 %, 0 to 105 C, resistors and capacitors +-20 %, the
reference resistor 1 %). Each block's shortest bench ran once at each crossing, on transistors
(schematic), outside CI. The locked table is unchanged and no block was changed for these runs.

Two sets of runs are recorded. The first set came with this note's first issue (8f5b6a0),
before the review of the built slice. The second set ran after the repairs of DR26 to DR29 and the power-down of the
replica and sa_comp, on the blocks that these changed: predrv's paired release loads, clkrx's
trimmed phase loads, ibal fed from the mux outputs, replica and sa_comp with their enable, and
the default codes 52/46. Its circuits and benches are those of 8e21e47. bench/crossed.py was
changed once during the set (245f243, section 2), and only the measure runs depend on it.

## 1. Crossings

bench/crossed.py writes the header of each crossing in the form of bench/corner.py. wire_scale is
1.0 in every crossing, and rref_scale is taken against the passives (0.99 where res_scale is 1.2,
1.01 where it is 0.8). The following table lists the crossings.

| Crossing            | Process | Temp (C) | vdd (V) | res_scale, cap_scale | rref_scale | Crossed against the locked table |
|---------------------|---------|----------|---------|----------------------|------------|----------------------------------|
| ss_cold_vhigh       | ss      | 0        | 0.735   | 1.2                  | 0.99       | slow and cold at high supply |
| ss_cold_rcfast      | ss      | 0        | 0.665   | 0.8                  | 1.01       | fast passives against slow transistors |
| ff_hot_vlow_rcslow  | ff      | 105      | 0.665   | 1.2                  | 0.99       | fast and hot at low supply, slow passives |
| ff_cold_vlow_rcslow | ff      | 0        | 0.665   | 1.2                  | 0.99       | fast and cold at low supply, slow passives |
| tt_cold_vlow        | tt      | 0        | 0.665   | 1.0                  | 1.0        | typical, cold, low supply |
| tt_hot_vlow         | tt      | 105      | 0.665   | 1.0                  | 1.0        | typical, hot, low supply |
| ss_hot_rreflow      | ss      | 105      | 0.665   | 1.2                  | 0.99       | ss_hot with the reference flipped |
| ff_cold_rrefhigh    | ff      | 0        | 0.735   | 0.8                  | 1.01       | ff_cold with the reference flipped |

The last two differ from a locked corner only in rref_scale. They push the calibration codes
toward the ends of their range, so only the benches whose figures follow the calibration codes
ran there (replica_tb, cal_power_tb, measure, rl and deemph in the second set).

## 2. Runs

Every run used one ngspice process at a time, with one thread, in
build/run/crossed/CROSSING/BENCH. The runner is part of bench/crossed.py:

```
python3 bench/crossed.py run CROSSING BENCH [BENCH ...]
```

A deck of bench/ (clocks_tb, clocks_lane_tb, ser84_tb, mux41_tb, replica_tb, cal_power_tb,
ibal_tb) runs in its folder as bench/run_deck.sh runs it, with the crossing's header. measure
runs bench/measure.py on the crossing's header and leaf netlist. A command bench of
signoff/gert.toml (rl, release, comp, deemph, and ibal, which is `bench/supply.py --shares`) runs
with the SIGNOFF_ variables set as signoff sets them. measure.py and the command benches take
their parallel runs from measure.JOBS, which the runner sets to 1. Every run writes figures.txt,
whose last line is the verdict (ok, the exit status, or the first fault in the log).

In the second set, measure first stopped at once at all six crossings with "no .subckt sa_comp",
because crossed.py kept its own list of leaf cells, which lacked sa_comp. measure.py now
measures the comparator's offsets as well and refuses a netlist without sa_comp. Since 245f243,
crossed.py writes measure's netlist from measure.LEAVES, and measure ran again at the six
crossings. No other bench of the list needed a change, and supply.py --shares ran as the command
bench ibal.

The second set ran as three streams of crossings, each a crossed.py process at a time, from
01:36 to 01:56 on one day (72 runs, 2924 CPU s). The following table gives the CPU time of one
run, the least and the most over the crossings where the bench ran, in both sets.

| Bench          | Blocks                               | CPU s, first set | CPU s, second set      | Ran at (second set) |
|----------------|--------------------------------------|------------------|------------------------|---------------------|
| clocks_tb      | clkrx, div2 (mux41, ser84 as loads)  | 11 to 18         | 58.9 to 76.3           | the six crossings |
| clocks_lane_tb | as clocks_tb, 15 ps clock edges      | not run          | 56.6 to 74.9           | the six crossings |
| replica_tb     | replica                              | 0.7 to 1.3       | 0.6 to 1.3             | all eight |
| cal_power_tb   | replica, sa_comp                     | not run          | 5.7 to 7.0             | all eight |
| measure        | replica, driver, pads, channel, sa_comp | 186 to 252    | 58.3 to 90.1           | all eight |
| rl             | driver with pads                     | 11 to 16         | 13.8 to 15.5, and 118.0 | all eight |
| release        | driver with pads                     | 81 to 97         | 63.5 to 77.8           | the six crossings |
| deemph         | driver with pads                     | 100 to 130       | 16.9 to 26.5, and 40.0 | all eight |
| comp           | sa_comp                              | 131 to 165       | 44.8 to 46.6           | the six crossings |
| ibal           | ibal with the driver's data nets     | not run          | 38.9 to 44.5           | the six crossings |
| ibal_tb        | ibal                                 | 182 to 199       | 83.1 to 87.1           | the two hot crossings |
| ser84_tb       | dff_ret, mux2, ser84                 | 327 to 412       | not run                | (section 5) |
| mux41_tb       | dff_ret, qwin, qmux, mux41           | 1073             | not run                | (section 5) |

The two long runs are both at ss_cold_vhigh. In rl the operating points of the steady states at
FFE code 8 (both output levels) each fell into dynamic gmin stepping three times, on singular
matrices at the internal nodes of the release loads (ncap0p, ncap1p and ncap1 of several
pre-drivers), and rl took 118.0 s against 13.8 to 15.5 s elsewhere. In deemph at the same
crossing (40.0 s) the steady levels at code 3 and the replica runs stepped gmin once each. Both
converged and printed every figure.

For comparison, clocks_tb and ibal_tb also ran at the locked tt corner on the same commit
(`bench/run_deck.sh bench/DECK.sp tt build/run/crossed/locked/tt/DECK`, 60.0 and 85.6 CPU s).

## 3. Results

Every figure of this section is from the schematic. A cell with two figures gives the first set
(8f5b6a0), then the second (8e21e47, measure on 245f243), in build/run/crossed/CROSSING/BENCH.

### 3.1 Clocks

clkrx and both dividers work at every crossing. Each clocks_tb run counts 13 rising edges of ph0,
7 of ck2 and 4 of clk1 between reset release and the second assertion, and ck2 and clk1 stay
below 0.6 mV while rstb is low. The bench now loads clkrx with mux41 and ser84, div2 with ser84
and the logic's clock inputs, where the first set loaded every phase with 6 fF. The following
table gives the figures that the first-cut targets bound (quadrature error under 1.5 ps, duty
50 +-2 %) and the complement skews.

| Figure                       | ss_cold_vhigh | ss_cold_rcfast | ff_hot_vlow_rcslow | ff_cold_vlow_rcslow | tt_cold_vlow | tt_hot_vlow |
|------------------------------|---------------|----------------|--------------------|---------------------|--------------|-------------|
| Worst quadrature error (ps)  | 0.60 / 0.20   | 0.67 / 0.20    | 0.56 / 0.25        | 0.50 / 0.20         | 0.58 / 0.21  | 0.66 / 0.25 |
| Phase duty, least (%)        | 50.01 / 49.70 | 49.92 / 49.66  | 49.96 / 49.64      | 50.10 / 49.73       | 50.02 / 49.70 | 49.85 / 49.66 |
| Phase duty, most (%)         | 50.03 / 49.74 | 49.93 / 49.69  | 49.98 / 49.71      | 50.12 / 49.79       | 50.04 / 49.75 | 49.86 / 49.69 |
| phb to ph skew, least (ps)   | 0.01 / -0.03  | -0.21 / -0.08  | -0.09 / -0.17      | 0.25 / 0.08         | 0.06 / -0.00 | -0.38 / -0.15 |
| phb to ph skew, most (ps)    | 0.11 / 0.16   | -0.13 / 0.14   | 0.00 / 0.07        | 0.32 / 0.27         | 0.13 / 0.20  | -0.29 / 0.09 |
| ck2 duty (%)                 | 49.99 / 50.08 | 49.88 / 50.05  | 49.98 / 50.06      | 50.02 / 50.06       | 49.97 / 50.06 | 49.88 / 50.07 |
| ck2 to ck2b skew, worst (ps) | 0.25 / -3.62  | 0.86 / -4.02   | 0.30 / -2.73       | 0.11 / -2.45        | 0.38 / -3.16 | 0.83 / -3.60 |
| phase0..3 spread (ps)        | - / 0.20      | - / 0.21       | - / 0.25           | - / 0.20            | - / 0.21     | - / 0.24    |
| ph0 20-80 % rise (ps)        | - / 8.8       | - / 9.4        | - / 8.9            | - / 7.2             | - / 8.2      | - / 10.2    |

The quadrature error fell to a third of the first set's, which is the trim of DR28 at work. The
complement skew of ck2 (ck2b's edge minus ck2's) grew from under 1 ps to -2.45 to -4.02 ps, and
clk1's to -13.2 to -20.8 ps. Both come from the bench's real loads, not from the crossings: at
the locked tt corner the same deck gives -2.84 and -3.09 ps for ck2 and -15.69 ps for clk1
(build/run/crossed/locked/tt/clocks_tb). ck2 carries the logic's clk2 input beside div2 and
ser84, and clk1b carries only its wire, as in gert_tx. No row or first-cut target bounds either
skew. clk1b drives nothing in gert_tx, so the clk1 figure describes no pair that the slice uses,
and clocks_tb no longer prints it (since 1c3dd49). The first set's ph0 rise (14.7 to 23.8 ps) came from the bench of 8f5b6a0 and is not set
beside these.

clocks_lane_tb runs the same deck on the lane's 15 ps (0 to 100 %) clock edges. The following
table gives its figures (second set only).

| Figure                       | ss_cold_vhigh | ss_cold_rcfast | ff_hot_vlow_rcslow | ff_cold_vlow_rcslow | tt_cold_vlow | tt_hot_vlow |
|------------------------------|---------------|----------------|--------------------|---------------------|--------------|-------------|
| Worst quadrature error (ps)  | 0.19          | 0.21           | 0.25               | 0.20                | 0.20         | 0.24        |
| Phase duty (%)               | 49.66 to 49.70 | 49.63 to 49.66 | 49.65 to 49.72    | 49.63 to 49.68      | 49.63 to 49.68 | 49.69 to 49.72 |
| phb to ph skew (ps)          | -0.14 to 0.05 | -0.17 to 0.05  | -0.17 to 0.07      | -0.21 to -0.01      | -0.20 to 0.01 | -0.07 to 0.15 |
| ck2 duty (%)                 | 50.07         | 50.05          | 50.06              | 50.04               | 50.05        | 50.08       |
| ckin0 to ph0 (ps)            | 16.9          | 19.0           | 16.1               | 15.4                | 16.9         | 17.8        |

The locked corners give 0.18 to 0.23 ps of quadrature error and -0.17 to +0.34 ps of complement
skew on the same edges (clocks-phase-loads note, section 3). The crossings lie within 0.02 ps of
the first range (0.25 ps at ff_hot_vlow_rcslow) and 0.04 ps of the second (-0.21 ps at
ff_cold_vlow_rcslow).

### 3.2 ser84

ser84_tb did not run in the second set (section 5). In the first set ser84 put all 88 compared
bits in the right order at every crossing (bit_errors = 0), with the output levels at least
330 mV clear of vdd/2. The setup figures come from the bench's bisection on the launch time.

| Figure                        | ss_cold_vhigh | ss_cold_rcfast | ff_hot_vlow_rcslow | ff_cold_vlow_rcslow | tt_cold_vlow | tt_hot_vlow |
|-------------------------------|---------------|----------------|--------------------|---------------------|--------------|-------------|
| Bit errors of 88              | 0             | 0              | 0                  | 0                   | 0            | 0           |
| Launch margin (ps)            | 121.2         | 116.9          | 125.0              | 125.0               | 121.2        | 121.9       |
| Capture setup (ps)            | 28.8          | 33.1           | 25.0               | 25.0                | 28.8         | 28.1        |
| Clock to q (ps)               | 26.6 to 31.2  | 30.6 to 36.5   | 23.1 to 27.0       | 21.9 to 25.6        | 25.7 to 30.3 | 27.1 to 32.2 |
| Level margin to vdd/2 (mV)    | 366.9         | 330.2          | 331.6              | 331.7               | 331.9        | 331.5       |

### 3.3 mux41

mux41_tb ran in the first set at tt_cold_vlow only, and not in the second. dm, dmb, dp, dpb, dn2
and dn2b carried every one of the 136 compared bits in the right order at all three data delays
(40, 20 and 70 ps). The pattern jitter at dm was 0.51 ps pp and the dm to dmb skew 0.78 ps,
against the project's rows of 5 ps and 1.5 ps. The least capture margins were 17.4 ps of hold at
the qmux window and 32.0 ps of setup. qmux, and mux41's loads (ibal now hangs on its outputs),
have changed since.

### 3.4 Replica and Calibration Codes

The replica balances inside the code range at every crossing, with both sweeps monotonic and no
code step outside 0.984 to 1.033 mean steps (replica_tb). measure carries the replica's codes to
the whole driver into 100 ohm. The following table gives the codes and the driver impedance at
them (no mismatch).

| Crossing            | pcode    | ncode    | z_pu at pcode (ohm) | z_pd at ncode (ohm) | Header, footer (ohm) |
|---------------------|----------|----------|---------------------|---------------------|----------------------|
| ss_cold_vhigh       | 66 / 84  | 77 / 75  | 49.71 / 49.62       | 49.75 / 49.56       | 3.24, 3.22 |
| ss_cold_rcfast      | 42 / 49  | 44 / 39  | 50.92 / 50.67       | 50.76 / 50.60       | 3.66, 3.52 |
| ff_hot_vlow_rcslow  | 50 / 72  | 59 / 66  | 49.63 / 49.69       | 49.61 / 49.62       | 2.75, 2.79 |
| ff_cold_vlow_rcslow | 36 / 62  | 43 / 59  | 49.77 / 49.70       | 49.65 / 49.47       | 2.31, 2.39 |
| tt_cold_vlow        | 37 / 53  | 41 / 47  | 50.26 / 50.14       | 50.02 / 49.95       | 2.91, 2.89 |
| tt_hot_vlow         | 52 / 67  | 55 / 56  | 50.33 / 50.17       | 50.15 / 49.95       | 3.52, 3.37 |
| ss_hot_rreflow      | 108 / 114 | 115 / 92 | 49.71 / 49.69      | 49.52 / 49.60       | 4.49, 4.10 |
| ff_cold_rrefhigh    | 5 / 10   | 5 / 12   | 51.64 / 50.72       | 51.15 / 50.54       | 2.09, 2.24 |

Every figure is inside the 45 to 55 ohm row before mismatch. The codes moved with the legs and
the replica that changed between the two sets (a resistor in every trim slot, 44a603d, among
others), and the tt codes went from 35/39 to 52/46. ff_cold_rrefhigh now leaves ten codes of
range below its pcode, against five, and ss_hot_rreflow thirteen above its pcode of 114. The
header and footer of the power-down add 2.09 to 4.49 ohm to the reference ladder.

### 3.5 Calibration Power-down

cal_power_tb finds the balance codes with replica and sa_comp enabled, then takes en low and
reads the draw in four windows of a transient (clock low, clock high, PD select, end). It ran in
the second set only. The following table gives the figures. The down figures are the largest
10 ns average of the four windows, and the energy is at 16 Gb/s.

| Crossing            | On, replica + comparator (uA) | On (mW, pJ/bit) | Down, replica + comparator (nA) | Down (uW) | Least cmp_in, cmp_ref down (mV below vdd) |
|---------------------|-------------------------------|-----------------|---------------------------------|-----------|-------------------------------------------|
| ss_cold_vhigh       | 1920 + 170.7                  | 1.536, 0.0960   | 4.8 + 46.8                      | 0.038     | 0.1 |
| ss_cold_rcfast      | 1943 + 190.9                  | 1.419, 0.0887   | 1.4 + 46.2                      | 0.032     | 0.0 |
| ff_hot_vlow_rcslow  | 1736 + 173.7                  | 1.270, 0.0794   | 1065 + 82.7                     | 0.763     | 4.6 |
| ff_cold_vlow_rcslow | 1736 + 156.3                  | 1.259, 0.0787   | 18.2 + 48.5                     | 0.044     | 0.1 |
| tt_cold_vlow        | 1828 + 171.9                  | 1.330, 0.0831   | 8.1 + 47.8                      | 0.037     | 0.1 |
| tt_hot_vlow         | 1828 + 189.2                  | 1.341, 0.0838   | 751.1 + 61.2                    | 0.540     | 3.9 |
| ss_hot_rreflow      | 1737 + 152.2                  | 1.256, 0.0785   | 518.9 + 43.6                    | 0.374     | 3.0 |
| ff_cold_rrefhigh    | 2151 + 268.1                  | 1.778, 0.1111   | 24.5 + 48.3                     | 0.053     | 0.1 |

The power-down cuts the draw by a factor of 1,660 (ff_hot_vlow_rcslow) to 44,000
(ss_cold_rcfast). The hot
crossings leak most, as ss_hot and ff_hot do (cal-power-down note, section 2). While down, q
stays within 1.8 uV of vss and qb at vdd, with the clock low and high. Eight ns after en rises,
the replica's input difference lies within 0.05 to 2.66 uV of its value 52 ns later, and the
second preamp's output within 0.002 to 0.49 mV. The largest, 2.66 uV at ff_hot_vlow_rcslow and
1.91 uV at ff_cold_vlow_rcslow, are above the locked corners' 0.07 to 0.48 uV but about 1 % of
the least code step at the replica node there (258 uV, replica_tb).

### 3.6 Driver Levels and De-emphasis

measure settles the pad levels at every FFE code with the codes of section 3.4. The de-emphasis
below is 20 log10 of the transition level over the steady level. The edge is the 20-80 % time of
the differential pad voltage at FFE code 0 with the release codes 0 to 3, and the group 3 delay is
group 3's gate delay behind group 0's.

| Crossing            | Swing at code 0 (mVppd) | De-emphasis at code 8 (dB) | Code 0 (dB)   | Pad edge (ps) | Group 3 gate delay (ps) |
|---------------------|-------------------------|----------------------------|---------------|---------------|-------------------------|
| ss_cold_vhigh       | 735.2 / 734.2           | 7.58 / 7.72                | 0.000 / 0.000 | 10.6 / 10.1   | 12.5 / 11.7             |
| ss_cold_rcfast      | 664.5 / 665.2           | 6.65 / 7.30                | 0.000 / 0.000 | 12.8 / 12.3   | 13.8 / 13.2             |
| ff_hot_vlow_rcslow  | 664.8 / 665.5           | 7.73 / 7.61                | 0.000 / 0.000 | 10.4 / 9.9    | 12.4 / 12.2             |
| ff_cold_vlow_rcslow | 664.9 / 664.9           | 7.56 / 7.72                | 0.000 / 0.000 | 9.1 / 8.7     | 11.6 / 11.1             |
| tt_cold_vlow        | 665.2 / 664.7           | 7.09 / 7.28                | 0.000 / 0.000 | 12.4 / 9.9    | 15.0 / 12.0             |
| tt_hot_vlow         | 665.0 / 665.5           | 7.33 / 7.62                | 0.000 / 0.000 | 12.4 / 11.7   | 13.7 / 13.3             |
| ss_hot_rreflow      | 664.9 / 665.0           | 7.56 / 7.66                | 0.000 / 0.000 | 14.7 / 14.3   | 15.2 / 14.7             |
| ff_cold_rrefhigh    | 734.5 / 734.7           | 6.05 / 7.38                | 0.000 / 0.000 | 8.3 / 7.2     | 10.7 / 10.1             |

deemph, the bench of the de-emphasis rows, settles each level on a slowed bit. It meets every
row at all eight crossings (at least 6 dB at code 8, no step above 1.2 dB, code 0 within 0.1 dB).

| Crossing            | Code 8 (dB)   | Largest step (dB) | Least step (dB) | Code 0 (dB)   |
|---------------------|---------------|-------------------|-----------------|---------------|
| ss_cold_vhigh       | 7.50 / 7.58   | 0.97 / 0.97       | 0.91 / 0.93     | 0.000 / 0.000 |
| ss_cold_rcfast      | 6.86 / 7.09   | 0.92 / 0.92       | 0.80 / 0.86     | 0.000 / 0.000 |
| ff_hot_vlow_rcslow  | 7.61 / 7.82   | 0.99 / 0.99       | 0.93 / 0.96     | 0.000 / 0.000 |
| ff_cold_vlow_rcslow | 7.47 / 7.61   | 0.97 / 0.97       | 0.91 / 0.92     | 0.000 / 0.000 |
| tt_cold_vlow        | 7.14 / 7.28   | 0.94 / 0.92       | 0.85 / 0.88     | 0.000 / 0.000 |
| tt_hot_vlow         | 7.07 / 7.65   | 0.93 / 0.99       | 0.85 / 0.94     | 0.000 / 0.000 |
| ss_hot_rreflow      | 7.59 / 7.56   | 0.98 / 0.97       | 0.92 / 0.93     | 0.000 / 0.000 |
| ff_cold_rrefhigh    | 6.35 / 7.52   | 0.85 / 0.96       | 0.77 / 0.91     | 0.000 / 0.000 |

measure and deemph now differ by 0.21 dB at most at code 8 (ss_cold_rcfast and ff_hot_vlow_rcslow),
against 0.3 dB in the first set. The row is judged on deemph. The least figure of the second set,
7.09 dB at ss_cold_rcfast, is 1.09 dB above the row.

### 3.7 Return Loss

rl ran at all eight crossings. Every state meets the 8 dB row. The worst state is the steady bit
at FFE code 8, at 8 GHz, except at ss_cold_rcfast and ff_cold_rrefhigh, where the other three
states are worst, at 3.26 GHz.

| Crossing            | Worst RL (dB) | Code 0 (dB)   | Code 8, transition (dB) | Code 8, steady (dB) |
|---------------------|---------------|---------------|-------------------------|---------------------|
| ss_cold_vhigh       | 9.39 / 9.48   | 10.03 / 9.88  | 10.03 / 9.88            | 9.39 / 9.48         |
| ss_cold_rcfast      | 8.15 / 9.86   | 8.96 / 9.86   | 8.96 / 9.86             | 8.15 / 10.06        |
| ff_hot_vlow_rcslow  | 9.56 / 9.72   | 9.99 / 9.82   | 9.99 / 9.82             | 9.56 / 9.72         |
| ff_cold_vlow_rcslow | 9.29 / 9.86   | 9.92 / 9.89   | 9.92 / 9.89             | 9.29 / 9.86         |
| tt_cold_vlow        | 8.99 / 10.35  | 10.51 / 10.84 | 10.51 / 10.84           | 8.99 / 10.35        |
| tt_hot_vlow         | 9.52 / 9.84   | 10.69 / 10.72 | 10.69 / 10.72           | 9.52 / 9.84         |
| ss_hot_rreflow      | 9.63 / 9.15   | 10.11 / 9.81  | 10.11 / 9.81            | 9.63 / 9.15         |
| ff_cold_rrefhigh    | 8.62 / 10.98  | 9.40 / 10.98  | 9.40 / 10.98            | 8.62 / 11.75        |

The least figure is now 9.15 dB at ss_hot_rreflow, against 8.15 dB at ss_cold_rcfast in the first
set. The release loads reach rl only through the operating point, and the rise at ss_cold_rcfast
follows the legs and codes that changed between the sets, which these runs did not separate.

### 3.8 Release

The release bench now judges each pad single-ended, both taps and both directions, and prints
the worst of both pads (DR27). The first set's figures came from the differential bench of
8f5b6a0 with NMOS-only loads. The groups are released in order at every crossing, and every
crossing meets release_spread (4 to 12.5 ps) and release_order (least gap 1 ps or more).

| Crossing            | Spread (ps)   | Least gap (ps) | Pad p, pad n spread (ps) | Gaps (ps)                    | P to N offset move (ps) | Codes |
|---------------------|---------------|----------------|--------------------------|------------------------------|-------------------------|-------|
| ss_cold_vhigh       | 8.84 / 9.56   | 2.57 / 1.66    | 9.56, 9.32               | 2.57 to 3.09 / 1.66 to 5.03  | 0.69                    | 84/75 |
| ss_cold_rcfast      | 9.79 / 10.55  | 2.75 / 1.72    | 10.55, 10.54             | 2.75 to 3.55 / 1.72 to 5.61  | 0.44                    | 49/39 |
| ff_hot_vlow_rcslow  | 8.54 / 9.53   | 2.43 / 2.01    | 9.50, 9.53               | 2.43 to 3.08 / 2.01 to 4.62  | 0.44                    | 72/66 |
| ff_cold_vlow_rcslow | 7.82 / 8.73   | 2.33 / 1.76    | 8.73, 8.67               | 2.33 to 3.00 / 1.76 to 4.51  | 0.74                    | 62/59 |
| tt_cold_vlow        | 8.81 / 9.79   | 2.49 / 1.76    | 9.79, 9.44               | 2.49 to 3.25 / 1.76 to 5.02  | 0.78                    | 53/47 |
| tt_hot_vlow         | 9.24 / 10.30  | 2.56 / 2.13    | 10.30, 10.25             | 2.56 to 3.44 / 2.13 to 5.04  | 0.29                    | 67/56 |

The spreads of the two pads lie within 0.35 ps of each other, and a group's release moves the
P to N offset by 0.29 to 0.78 ps, against 5.3 to 6.4 ps with the NMOS-only loads at the locked
corners (predrv-release-single-ended note). The stretch row release_gap_stretch (every gap 2 to
4 ps) is missed at every crossing, as at every locked corner (section 4.1).

### 3.9 Comparator

comp ran at the six crossings over its 32 mismatch seeds. Every crossing meets the project's
rows for sa_comp (offset sigma of 1.0 mV at most, decision at 0.1 mV overdrive within 2000 ps).
The figures below are the worse of the two common modes.

| Crossing            | Offset sigma (mV) | Largest offset (mV) | Mean offset (mV) | Decision, 1 mV (ps) | Decision, 0.1 mV (ps) |
|---------------------|-------------------|---------------------|------------------|---------------------|-----------------------|
| ss_cold_vhigh       | 0.638 / 0.638     | 1.67 / 1.67         | -0.23 / -0.23    | 113.6 / 118.0       | 129.7 / 134.2         |
| ss_cold_rcfast      | 0.685 / 0.689     | 1.71 / 1.71         | -0.23 / -0.23    | 142.2 / 148.3       | 167.2 / 173.5         |
| ff_hot_vlow_rcslow  | 0.745 / 0.744     | 2.04 / 2.04         | -0.30 / -0.30    | 111.4 / 115.3       | 134.1 / 138.0         |
| ff_cold_vlow_rcslow | 0.648 / 0.646     | 1.67 / 1.67         | -0.23 / -0.23    | 101.6 / 105.8       | 118.1 / 122.4         |
| tt_cold_vlow        | 0.659 / 0.662     | 1.71 / 1.71         | -0.23 / -0.23    | 118.7 / 123.7       | 138.6 / 143.6         |
| tt_hot_vlow         | 0.694 / 0.694     | 1.80 / 1.80         | -0.26 / -0.26    | 125.5 / 130.3       | 150.3 / 155.0         |

The power-down's clock pass gate adds 3.9 to 6.3 ps of decision time, as at the locked corners
(4 to 6 ps), and leaves the offsets within 0.004 mV of the first set.

### 3.10 ibal

`bench/supply.py --shares` (the command bench ibal) runs the supply run's balance-unit segments
at the replica's codes and splits each pattern's unit charge at code 7 and FFE code 8 between its
own bit and the next. The following table gives the figures (second set only).

| Crossing            | Codes | Own-bit current, patterns 00, 01, 10, 11 (mA) | Next-bit current (mA)  | Share by pattern       | Least |
|---------------------|-------|-----------------------------------------------|------------------------|------------------------|-------|
| ss_cold_vhigh       | 84/75 | 1.26, 0.98, 1.51, 1.08                        | 0.96, 0.97, 1.34, 1.33 | 0.57, 0.50, 0.53, 0.45 | 0.448 |
| ss_cold_rcfast      | 49/39 | 0.72, 0.45, 0.94, 0.60                        | 0.96, 0.97, 1.31, 1.37 | 0.43, 0.32, 0.42, 0.30 | 0.303 |
| ff_hot_vlow_rcslow  | 72/66 | 1.26, 1.01, 1.48, 1.09                        | 0.85, 0.88, 1.20, 1.17 | 0.60, 0.53, 0.55, 0.48 | 0.481 |
| ff_cold_vlow_rcslow | 62/59 | 1.39, 1.17, 1.59, 1.23                        | 0.72, 0.73, 1.02, 1.00 | 0.66, 0.62, 0.61, 0.55 | 0.552 |
| tt_cold_vlow        | 53/47 | 1.09, 0.84, 1.29, 0.94                        | 0.83, 0.83, 1.14, 1.16 | 0.57, 0.50, 0.53, 0.45 | 0.449 |
| tt_hot_vlow         | 67/56 | 0.94, 0.66, 1.19, 0.79                        | 0.99, 1.02, 1.38, 1.38 | 0.49, 0.39, 0.46, 0.36 | 0.362 |

The least shares, 0.303 to 0.552, lie between the locked corners' 0.178 (ss_hot) and 0.672
(ff_cold) on the same bench and miss the row ibal_own_share (0.8 or more) as every locked corner does
(ibal-own-share note). Pattern 11 is the least at every crossing.

ibal_tb works at the two hot crossings. Every pattern draws the same static current at each code,
the complement inputs give the same currents, and the step timing and the at-speed runs print.
The bench holds pcode and ncode at the tt codes, 35/39 in the first set and 52/46 now, and now
drives ibal from the mux outputs, so its delays run from dm and dp through the decode. The
following table sets the hot crossings beside tt (first set build/run/bounce/ibal_tb/tt, second
set build/run/crossed/locked/tt/ibal_tb).

| Figure                              | tt (25 C, 0.70 V) | tt_hot_vlow   | ff_hot_vlow_rcslow |
|-------------------------------------|-------------------|---------------|--------------------|
| One unit, pattern 00 (mA)           | 0.302 / 0.317     | 0.258 / 0.279 | 0.278 / 0.277      |
| Code 7, every pattern (mA)          | 2.113 / 2.214     | 1.802 / 1.942 | 1.940 / 1.930      |
| Turn-on after a dm rise, fall (ps)  | - / 37.0, 35.0    | - / 41.9, 39.6 | - / 35.7, 33.8    |
| Turn-off after a dp rise, fall (ps) | - / 43.0, 44.2    | - / 47.6, 49.4 | - / 45.7, 46.5    |
| vddd pp, all codes 0 (mV)           | 8.9 / 7.1         | 8.6 / 6.8     | 13.4 / 10.1        |
| vddd pp, all codes 4 (mV)           | - / 8.0           | - / 7.9       | - / 11.2           |
| vddd pp, first-cut codes (mV)       | 28.7 / 26.0       | 25.6 / 22.8   | 27.4 / 24.0        |

The first set's delays (19.7 to 36.9 ps) ran from the pre-driver copy's output and are not set
beside these. The code 7 current at tt_hot_vlow is 12 % below tt at the tt codes, against 15 %
before. ibal_tb did not run at the cold crossings in this set.

### 3.11 Supply Shapes and the Model's Bounce

`supply` runs bench/supply.py on the crossing's header, at the replica's balance codes, and
merges its current shapes with the parameters of the crossing's measure run, so that the model
prints vddd's peak-to-peak over PRBS7 at every FFE code with model/ibal_table.txt and with ibal
off. It ran at all eight crossings on 1c3dd49 (circuits of 544a6ce), in
build/run/crossed/CROSSING/supply, and, for comparison, at the five locked corners with the same
scripts, measure.JOBS set to 1 (build/run/locked_supply/CORNER). The supply runs took 96 to 107
CPU s a crossing, and 128 to 146 s with the model's build and bounce runs. The following table
gives the model's figures (model, on current shapes measured on transistors).

| Corner or crossing  | Codes  | Table, FFE code 8 (mVpp) | Table, worst code (mVpp) | ibal off, FFE code 8 (mVpp) | ibal off, worst code (mVpp) | Least own-bit share |
|---------------------|--------|--------------------------|--------------------------|-----------------------------|-----------------------------|---------------------|
| tt                  | 52/46  | 15.01                    | 31.81                    | 23.27                       | 70.51                       | 0.497 |
| ss_hot              | 110/89 | 15.77                    | 29.38                    | 22.70                       | 60.92                       | 0.180 |
| ss_cold             | 90/78  | 13.60                    | 23.74                    | 21.90                       | 55.89                       | 0.299 |
| ff_hot              | 22/22  | 20.22                    | 43.05                    | 33.19                       | 89.23                       | 0.600 |
| ff_cold             | 13/15  | 20.51                    | 38.65                    | 34.71                       | 83.88                       | 0.675 |
| ss_cold_vhigh       | 84/75  | 14.03                    | 28.01                    | 23.82                       | 67.41                       | 0.451 |
| ss_cold_rcfast      | 49/39  | 22.32                    | 26.27                    | 34.53                       | 54.00                       | 0.306 |
| ff_hot_vlow_rcslow  | 72/66  | 18.58                    | 37.89                    | 20.65                       | 76.36                       | 0.485 |
| ff_cold_vlow_rcslow | 62/59  | 15.20                    | 34.35                    | 19.24                       | 72.42                       | 0.555 |
| tt_cold_vlow        | 53/47  | 14.76                    | 28.18                    | 22.77                       | 63.71                       | 0.452 |
| tt_hot_vlow         | 67/56  | 15.66                    | 31.73                    | 22.96                       | 67.75                       | 0.366 |
| ss_hot_rreflow      | 114/92 | 15.83                    | 29.56                    | 23.22                       | 61.68                       | 0.179 |
| ff_cold_rrefhigh    | 10/12  | 19.30                    | 37.93                    | 33.58                       | 82.80                       | 0.675 |

The worst code is FFE code 0 everywhere, where all 32 legs of a side switch together on every
transition and the post legs take none of the step. At FFE code 8, the code of the supply_bounce
row, the model stays at 22.32 mVpp or less at every crossing (ss_cold_rcfast, whose fast
passives give the least tank capacitance), against 20.51 at the worst locked corner. At code 0
the model rates the bounce above 40 mVpp at the locked ff_hot corner (43.05), at 38.65 at
ff_cold, and within 2.1 mVpp of 40 at ff_hot_vlow_rcslow and ff_cold_rrefhigh. No row judges a code other
than 8 and no transistor bench has run code 0; the same worst-code figure stands in the comment
of model/ibal_table.txt. The own-bit shares agree with the ibal bench of section 3.10 within
0.004.

## 4. Failures and Narrow Margins

### 4.1 What Failed

No changed block stopped working at a crossing, and no locked row or project row that the
changed blocks' benches judge was missed, apart from two that are already missed at every locked
corner. The following table lists them.

| Row                        | Limit         | Crossings | Figure at the crossings | At the locked corners |
|----------------------------|---------------|-----------|-------------------------|-----------------------|
| ibal_own_share             | 0.8 or more   | the six   | 0.303 to 0.552          | 0.178 to 0.672 (ibal-own-share note) |
| release_gap_stretch (stretch) | 2 to 4 ps  | the six   | 1.66 to 5.61 ps         | widest 4.04 to 5.65 ps (predrv-release-single-ended note) |

The release gaps were read per pad, tap and direction from each run's crossing delays. Every gap
above 4 ps is the step from group 1 to group 2 on a rising pad edge (4.06 to 5.61 ps, both taps
and both pads), with the main tap's falling edges at tt_hot_vlow as well (4.14 and 4.17 ps).
Every gap below 2 ps is on the post tap's rising edges, group 0 to 1 on pad n (1.66 to 1.87 ps)
or group 2 to 3 on pad p (1.72 to 1.95 ps), at the four crossings other than the hot ones. Code 2
steps about 2.4 times as far as code 1 at x1, and the chains' own delays in drv_side differ by
tap and direction, as the predrv note gives for the locked corners. The first set's "every gap
inside 2 to 4 ps" was read on the differential bench, which averaged the two pads.

The one run that did not finish was a runner fault, not a block's: measure at the six crossings
stopped before any simulation because crossed.py's netlist lacked sa_comp (section 2).

### 4.2 Narrow Margins

The two narrow margins of the first set are gone: the least return loss is 9.15 dB (ss_hot_rreflow)
against 8.15 dB, and the codes at ff_cold_rrefhigh are 10 and 12 against 5 and 5. One figure comes
closer to its limit than at any locked corner. The following table gives it.

| Figure                    | Limit        | Crossing      | At the crossing | Nearest at a locked corner |
|---------------------------|--------------|---------------|-----------------|----------------------------|
| Release least gap (ps)    | at least 1   | ss_cold_vhigh | 1.66            | 1.72 (ff_cold, predrv-release-single-ended note) |

The gap is pad n's post tap, rising edge, group 0 to group 1 (section 4.1). ss_cold_rcfast (1.72)
and ff_cold_vlow_rcslow and tt_cold_vlow (1.76) come next. The impedance row with mismatch
(cal) was not run at any crossing.

## 5. Not Run

The following benches did not run at the crossings in the second set, or not at all of them.

| Bench       | Reason |
|-------------|--------|
| ser84_tb, mux41_tb | ser84 is unchanged. mux41_tb took 1073 CPU s at tt_cold_vlow in the first set, and its qmux and loads changed since without a rerun here. |
| driver_tb   | Over 10 CPU minutes at a locked corner. Its figures are covered by measure, rl, release and deemph. |
| cal         | 736 CPU s at ff_cold in the cal bench's own sign-off run. The first crossing to add is ff_cold_rrefhigh. |
| bounce      | 1050 CPU s at ff_cold in the bounce bench's own sign-off run. |
| ibal_tb     | Run at the two hot crossings only. The cold crossings ran in the first set, where the 1 Tohm shunt failed at 0 C; the bench has carried 1 Gohm since. |
| clocks_tb, clocks_lane_tb, comp, release, ibal at ss_hot_rreflow and ff_cold_rrefhigh | The first four contain no part of the calibration path, so they would repeat ss_hot and ff_cold. release and ibal take their codes from the replica and would move slightly, but were left out for time. |
| review_replica_bias, review_rl_state | Review decks, not block benches. |

## 6. Rerun

The Makefile's target `crossed` runs CROSSED_BENCHES at all eight crossings, one crossed.py after
another. The list holds every bench of the second set and ser84_tb, with measure ahead of supply,
but not mux41_tb, cal or bounce (section 5). The second set ran the benches of the changed blocks with the following commands, three crossings at
a time.

```
python3 bench/crossed.py run CROSSING replica_tb cal_power_tb clocks_tb clocks_lane_tb \
    rl release deemph comp ibal measure
python3 bench/crossed.py run ss_hot_rreflow replica_tb cal_power_tb rl deemph measure
python3 bench/crossed.py run ff_cold_rrefhigh replica_tb cal_power_tb rl deemph measure
python3 bench/crossed.py run tt_hot_vlow ibal_tb
python3 bench/crossed.py run ff_hot_vlow_rcslow ibal_tb
```

The supply runs of section 3.11 ran with `python3 bench/crossed.py run CROSSING measure supply`
at each of the eight crossings in turn.
