# Crossed Corners

The five locked corners pair the slow process with low supply and slow passives, and the fast
process with high supply and fast passives. The crossings below take the other combinations that
the specification's ranges allow (0.70 V +-5 %, 0 to 105 C, resistors and capacitors +-20 %, the
reference resistor 1 %). Each block's shortest bench ran once at each crossing, on transistors
(schematic), outside CI. The locked table is unchanged and no block was changed.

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
(replica_tb, measure, rl and deemph) ran there.

## 2. Runs

Every run used one ngspice process at a time, with one thread, in
build/run/crossed/CROSSING/BENCH. The runner is part of bench/crossed.py:

```
python3 bench/crossed.py run CROSSING BENCH [BENCH ...]
```

A deck of bench/ (clocks_tb, ser84_tb, mux41_tb, replica_tb, ibal_tb) runs in its folder as
bench/run_deck.sh runs it, with the crossing's header. measure runs bench/measure.py on the
crossing's header and leaf netlist. A command bench of signoff/gert.toml (rl, release, comp,
deemph) runs with the SIGNOFF_ variables set as signoff sets them. measure.py and the command
benches take their parallel runs from measure.JOBS (2), which the runner sets to 1. Every run
writes figures.txt, whose last line is the verdict (ok, the exit status, or the first fault in
the log).

The following table gives the CPU time of one run, the least and the most over the crossings
where the bench ran.

| Bench      | Blocks                                   | CPU s a run    | Ran at |
|------------|------------------------------------------|----------------|--------|
| clocks_tb  | clkrx, div2                              | 11 to 18       | the six crossings |
| ser84_tb   | dff_ret, mux2, ser84                     | 327 to 412     | the six crossings |
| mux41_tb   | dff_ret, qwin, qmux, mux41               | 1073           | tt_cold_vlow only (section 5) |
| replica_tb | replica                                  | 0.7 to 1.3     | all eight |
| measure    | replica, driver, pads, channel           | 186 to 252     | all eight |
| rl         | driver with pads                         | 11 to 16       | all eight |
| release    | driver with pads                         | 81 to 97       | the six crossings |
| comp       | sa_comp                                  | 131 to 165     | the six crossings |
| deemph     | driver with pads                         | 100 to 130     | all eight |
| ibal_tb    | ibal                                     | 182 to 199     | the two hot crossings, and section 4.1 |

## 3. Results

### 3.1 Clocks

clkrx and both dividers work at every crossing. Each run counts 13 rising edges of ph0, 7 of ck2
and 4 of clk1 between reset release and the second assertion, and ck2 and clk1 stay below
0.4 mV while rstb is low. The following table gives the figures that the first-cut targets
bound (quadrature error under 1.5 ps, duty 50 +-2 %).

| Figure                      | ss_cold_vhigh | ss_cold_rcfast | ff_hot_vlow_rcslow | ff_cold_vlow_rcslow | tt_cold_vlow | tt_hot_vlow |
|-----------------------------|---------------|----------------|--------------------|---------------------|--------------|-------------|
| Worst quadrature error (ps) | 0.60          | 0.67           | 0.56               | 0.50                | 0.58         | 0.66        |
| Phase duty (%)              | 50.01 to 50.03 | 49.92 to 49.93 | 49.96 to 49.98    | 50.10 to 50.12      | 50.02 to 50.04 | 49.85 to 49.86 |
| ph to phb skew (ps)         | 0.01 to 0.11  | -0.21 to -0.13 | -0.09 to 0.00      | 0.25 to 0.32        | 0.06 to 0.13 | -0.38 to -0.29 |
| ck2 duty (%)                | 49.99         | 49.88          | 49.98              | 50.02               | 49.97        | 49.88       |
| ck2 to ck2b skew, worst (ps) | 0.25         | 0.86           | 0.30               | 0.11                | 0.38         | 0.83        |
| ph0 20-80 % rise (ps)       | 20.6          | 23.8           | 16.6               | 14.7                | 18.7         | 21.3        |

### 3.2 ser84

ser84 puts all 88 compared bits in the right order at every crossing (bit_errors = 0), with the
output levels at least 330 mV clear of vdd/2. The setup figures come from the bench's bisection
on the launch time.

| Figure                        | ss_cold_vhigh | ss_cold_rcfast | ff_hot_vlow_rcslow | ff_cold_vlow_rcslow | tt_cold_vlow | tt_hot_vlow |
|-------------------------------|---------------|----------------|--------------------|---------------------|--------------|-------------|
| Bit errors of 88              | 0             | 0              | 0                  | 0                   | 0            | 0           |
| Launch margin (ps)            | 121.2         | 116.9          | 125.0              | 125.0               | 121.2        | 121.9       |
| Capture setup (ps)            | 28.8          | 33.1           | 25.0               | 25.0                | 28.8         | 28.1        |
| Clock to q (ps)               | 26.6 to 31.2  | 30.6 to 36.5   | 23.1 to 27.0       | 21.9 to 25.6        | 25.7 to 30.3 | 27.1 to 32.2 |
| Level margin to vdd/2 (mV)    | 366.9         | 330.2          | 331.6              | 331.7               | 331.9        | 331.5       |

### 3.3 mux41

mux41_tb ran at tt_cold_vlow only. dm, dmb, dp, dpb, dn2 and dn2b carry every one of the 136
compared bits in the right order at all three data delays (40, 20 and 70 ps). The pattern jitter
at dm is 0.51 ps pp and the dm to dmb skew 0.78 ps, against the project's rows of 5 ps and
1.5 ps. The least capture margins are 17.4 ps of hold at the qmux window and 32.0 ps of setup.

### 3.4 Replica and Calibration Codes

The replica balances inside the code range at every crossing, with both sweeps monotonic and no
code step above 1.11 mean steps. measure carries the replica's codes to the whole driver into
100 ohm. The following table gives the codes and the driver impedance at them (no mismatch).

| Crossing            | pcode | ncode | z_pu at pcode (ohm) | z_pd at ncode (ohm) |
|---------------------|-------|-------|---------------------|---------------------|
| ss_cold_vhigh       | 66    | 77    | 49.71               | 49.75               |
| ss_cold_rcfast      | 42    | 44    | 50.92               | 50.76               |
| ff_hot_vlow_rcslow  | 50    | 59    | 49.63               | 49.61               |
| ff_cold_vlow_rcslow | 36    | 43    | 49.77               | 49.65               |
| tt_cold_vlow        | 37    | 41    | 50.26               | 50.02               |
| tt_hot_vlow         | 52    | 55    | 50.33               | 50.15               |
| ss_hot_rreflow      | 108   | 115   | 49.71               | 49.52               |
| ff_cold_rrefhigh    | 5     | 5     | 51.64               | 51.15               |

Every figure is inside the 45 to 55 ohm row before mismatch. ff_cold_rrefhigh leaves five codes
of range below its balance point, and ss_hot_rreflow twelve above its ncode of 115 (section 4.2).

### 3.5 Driver Levels and De-emphasis

measure settles the pad levels at every FFE code with the codes of section 3.4. The de-emphasis
below is 20 log10 of the transition level over the steady level. The edge is the 20-80 % time of
the differential pad voltage at FFE code 0 with the release codes 0 to 3.

| Crossing            | Swing at code 0 (mVppd) | De-emphasis at code 8 (dB) | Largest step (dB) | Code 0 (dB) | Pad edge (ps) | Group 3 gate delay (ps) |
|---------------------|-------------------------|----------------------------|-------------------|-------------|---------------|-------------------------|
| ss_cold_vhigh       | 735.2                   | 7.58                       | 0.98              | 0.000       | 10.6          | 12.5                    |
| ss_cold_rcfast      | 664.5                   | 6.65                       | 0.89              | 0.000       | 12.8          | 13.8                    |
| ff_hot_vlow_rcslow  | 664.8                   | 7.73                       | 1.01              | 0.000       | 10.4          | 12.4                    |
| ff_cold_vlow_rcslow | 664.9                   | 7.56                       | 0.98              | 0.000       | 9.1           | 11.6                    |
| tt_cold_vlow        | 665.2                   | 7.09                       | 0.93              | 0.000       | 12.4          | 15.0                    |
| tt_hot_vlow         | 665.0                   | 7.33                       | 0.98              | 0.000       | 12.4          | 13.7                    |
| ss_hot_rreflow      | 664.9                   | 7.56                       | 0.97              | 0.000       | 14.7          | 15.2                    |
| ff_cold_rrefhigh    | 734.5                   | 6.05                       | 0.80              | 0.000       | 8.3           | 10.7                    |

deemph, the bench of the de-emphasis rows, settles each level on a slowed bit. It meets every
row at all eight crossings (at least 6 dB at code 8, no step above 1.2 dB, code 0 within 0.1 dB).

| Crossing            | Code 8 (dB) | Largest step (dB) | Least step (dB) | Code 0 (dB) |
|---------------------|-------------|-------------------|-----------------|-------------|
| ss_cold_vhigh       | 7.50        | 0.97              | 0.91            | 0.000       |
| ss_cold_rcfast      | 6.86        | 0.92              | 0.80            | 0.000       |
| ff_hot_vlow_rcslow  | 7.61        | 0.99              | 0.93            | 0.000       |
| ff_cold_vlow_rcslow | 7.47        | 0.97              | 0.91            | 0.000       |
| tt_cold_vlow        | 7.14        | 0.94              | 0.85            | 0.000       |
| tt_hot_vlow         | 7.07        | 0.93              | 0.85            | 0.000       |
| ss_hot_rreflow      | 7.59        | 0.98              | 0.92            | 0.000       |
| ff_cold_rrefhigh    | 6.35        | 0.85              | 0.77            | 0.000       |

measure and deemph differ by up to 0.3 dB at code 8 (6.05 and 6.35 dB at ff_cold_rrefhigh).
Both ran at the same codes, so the difference comes from the two benches' stimuli, which these
runs did not separate. The row is judged on deemph.

### 3.6 Return Loss

rl ran at all eight crossings. Every state meets the 8 dB row. The worst state is the steady
bit at FFE code 8 at every crossing, at 8 GHz.

| Crossing            | Worst RL (dB) | Code 0 (dB) | Code 8, transition (dB) | Code 8, steady (dB) |
|---------------------|---------------|-------------|-------------------------|---------------------|
| ss_cold_vhigh       | 9.39          | 10.03       | 10.03                   | 9.39                |
| ss_cold_rcfast      | 8.15          | 8.96        | 8.96                    | 8.15                |
| ff_hot_vlow_rcslow  | 9.56          | 9.99        | 9.99                    | 9.56                |
| ff_cold_vlow_rcslow | 9.29          | 9.92        | 9.92                    | 9.29                |
| tt_cold_vlow        | 8.99          | 10.51       | 10.51                   | 8.99                |
| tt_hot_vlow         | 9.52          | 10.69       | 10.69                   | 9.52                |
| ss_hot_rreflow      | 9.63          | 10.11       | 10.11                   | 9.63                |
| ff_cold_rrefhigh    | 8.62          | 9.40        | 9.40                    | 8.62                |

### 3.7 Release

The groups are released in order at every crossing where release ran, with the spread at the pad
inside the 4 to 12.5 ps row and every gap inside the design's 2 to 4 ps.

| Crossing            | Spread (ps) | Least gap (ps) | Gaps (ps)    |
|---------------------|-------------|----------------|--------------|
| ss_cold_vhigh       | 8.84        | 2.57           | 2.57 to 3.09 |
| ss_cold_rcfast      | 9.79        | 2.75           | 2.75 to 3.55 |
| ff_hot_vlow_rcslow  | 8.54        | 2.43           | 2.43 to 3.08 |
| ff_cold_vlow_rcslow | 7.82        | 2.33           | 2.33 to 3.00 |
| tt_cold_vlow        | 8.81        | 2.49           | 2.49 to 3.25 |
| tt_hot_vlow         | 9.24        | 2.56           | 2.56 to 3.44 |

### 3.8 Comparator

comp ran at the six crossings over its 32 mismatch seeds. Every crossing meets the project's
rows for sa_comp (offset sigma of 1.0 mV at most, decision at 0.1 mV overdrive within 2000 ps).
The figures below are the worse of the two common modes.

| Crossing            | Offset sigma (mV) | Largest offset (mV) | Mean offset (mV) | Decision, 1 mV (ps) | Decision, 0.1 mV (ps) |
|---------------------|-------------------|---------------------|------------------|---------------------|-----------------------|
| ss_cold_vhigh       | 0.638             | 1.67                | -0.23            | 113.6               | 129.7                 |
| ss_cold_rcfast      | 0.685             | 1.71                | -0.23            | 142.2               | 167.2                 |
| ff_hot_vlow_rcslow  | 0.745             | 2.04                | -0.30            | 111.4               | 134.1                 |
| ff_cold_vlow_rcslow | 0.648             | 1.67                | -0.23            | 101.6               | 118.1                 |
| tt_cold_vlow        | 0.659             | 1.71                | -0.23            | 118.7               | 138.6                 |
| tt_hot_vlow         | 0.694             | 1.80                | -0.26            | 125.5               | 150.3                 |

The worst sigma, 0.745 mV at ff_hot_vlow_rcslow, stays below the 0.77 mV that comp gives at
ss_hot and ss_cold (runs in build/run/comp).

## 4. Failures and Narrow Margins

### 4.1 ibal_tb

ibal_tb works at the two hot crossings. Every pattern draws the same static current at code 7,
the complement inputs give the same currents, and the step timing and the at-speed runs print.
The bench holds pcode and ncode at the tt codes (35, 39) at every corner. The following table
sets the hot crossings beside the run at tt in build/run/bounce/ibal_tb/tt.

| Figure                              | tt (25 C, 0.70 V) | tt_hot_vlow | ff_hot_vlow_rcslow |
|-------------------------------------|-------------------|-------------|--------------------|
| One unit, pattern 00 (mA)           | 0.302             | 0.258       | 0.278              |
| Code 7, every pattern (mA)          | 2.113             | 1.802       | 1.940              |
| Turn-on after a dm rise (ps)        | 20.8              | 22.9        | 19.7               |
| Turn-off after a dp rise (ps)       | 32.5              | 36.9        | 34.0               |
| vddd pp, all codes 0 (mV)           | 8.9               | 8.6         | 13.4               |
| vddd pp, first-cut codes (mV)       | 28.7              | 25.6        | 27.4               |

The code 7 current falls by 15 % at tt_hot_vlow because the codes stay at their tt values while
the transistors are weaker. At the corner's own codes (52, 55) the trim would restore the unit
current, which this bench cannot show (see the proposal below).

ibal_tb could not compute its static table at any cold run. At ss_cold_rcfast every operating
point ended in "Timestep too small; trouble with node vpk" after gmin stepping, source stepping
and the transient start had failed, with nan on every node, so the first static currents
(i_p00_k0_ma and on) printed empty. The run was stopped after 315 CPU s. The same deck at the
locked ss_cold (bench/run_deck.sh into build/run/crossed/locked/ss_cold/ibal_tb) failed the same
way on its first four operating points, and tt_cold_vlow failed its first. Both were stopped at
420 s. The failure belongs to the block and its bench at 0 C, not to the crossing. At tt (25 C)
the same bench completes (run in build/run/bounce/ibal_tb/tt).

Cause: with every code at 0, a balance unit has both halves off, so its pu and pd nodes and the
slot nodes between enable and data devices are held only by leakage, which at 0 C on the slow
and typical models is too small for the 1 Tohm shunt of the bench. This is the failure met before
in dff_ret and in the driver's trim slots. A copy of the deck cut to its first operating point
(build/run/crossed/diag/ibal_op) converged at once at ss_cold_rcfast with `.option rshunt=1e9`,
with the idle pu and pd nodes at 0 V and the slot nodes between 3 mV and vddd. The shunts draw
0.14 uA from vddd in all, against about 0.3 mA for one balance unit. The copy with rshunt=1e12
failed again.

Proposed fix, in bench/ibal_tb.sp: `.option rshunt=1e9 noopiter` in place of rshunt=1e12, then a
rerun at all five corners. A second proposal for the same bench: take pcode and ncode from the
corner's replica (as measure.py does) instead of the tt codes, so that its currents show the
tracking that the trimmed units are for.

### 4.2 Narrow Margins

No row failed at a crossing where its bench ran. Two figures come closer to their limits than at
any locked corner. The following table lists them, with the nearest figure over the locked
corners, which comes from the rl runs in build/run/rl.

| Figure                    | Limit           | Crossing         | At the crossing | Nearest at a locked corner |
|---------------------------|-----------------|------------------|-----------------|----------------------------|
| Return loss (dB)          | at least 8      | ss_cold_rcfast   | 8.15            | 8.81 (ff_cold)             |
| Replica calibration codes | inside 0 to 127 | ff_cold_rrefhigh | 5 and 5         | 6 and 6 (ff_cold)          |

Return loss at ss_cold_rcfast. The steady bit at FFE code 8 is worst, at 8 GHz. From the rl run's
own AC data, the differential output impedance of that state is 172.9 ohm at 10 MHz and 125 ohm
at -41 degrees at 8 GHz, against 123.6 ohm and 95 ohm at ss_cold. With resistors 20 % low and
slow transistors, the FETs carry a larger share of each leg, and in the de-emphasised state
(main and post legs driving against each other) their small-signal resistance is well above the
large-signal value that calibration sets. No change is proposed while the row holds. If the row
must keep margin here, a larger resistor share in the legs would be the lever.

Calibration codes at ff_cold_rrefhigh. The replica balances at pcode 5 and ncode 5, five codes
above the bottom of the range, and the driver needs 7 and 7 for 50 ohm. The impedance at the
replica's codes is 51.6 ohm (PU) and 51.2 ohm (PD) without mismatch, which leaves 3.4 ohm for
the mismatch terms of the impedance row. The cal bench did not run here (section 5), so the row
with mismatch is not shown at this crossing. The lowest de-emphasis of all eight crossings is
also here (6.35 dB), but it is above the 6.20 dB that deemph gives at ff_cold.

## 5. Not Run

The following benches did not run at the crossings, or not at all of them.

| Bench       | Reason |
|-------------|--------|
| driver_tb   | Over 10 CPU minutes at a locked corner. A driver_tb run at ff_cold in build/run/release had used 14 CPU minutes and was still running. Its figures are covered by measure, rl, release and deemph. |
| mux41_tb    | 1073 CPU s (17.9 minutes) at tt_cold_vlow, taken as its cost at a locked corner, so it ran there only. Its three 9.5 ns transients set the cost. |
| cal         | 736 CPU s at ff_cold in the cal bench's own sign-off run (567 s at tt). The first crossing to add is ff_cold_rrefhigh. |
| bounce      | 1050 CPU s at ff_cold in the bounce bench's own sign-off run. |
| ibal_tb     | Ran at ss_cold_rcfast and tt_cold_vlow, where its operating points failed before any figure, and at the two hot crossings (section 4.1). Not run at ss_cold_vhigh and ff_cold_vlow_rcslow, which are at 0 C as well. |
| clocks_tb, ser84_tb, comp, release at ss_hot_rreflow and ff_cold_rrefhigh | The first three contain no part of the calibration path, so they would repeat ss_hot and ff_cold. release takes its codes from the replica and would move slightly, but was left out for time. |
| review_replica_bias, review_rl_state | Review decks, not block benches. |

## 6. Rerun

The following lines, added to the Makefile (and `crossed` to its .PHONY line), rerun the set. The
benches of section 5 can be added to CROSSED_BENCHES once they fit the budget.

```
CROSSED_BENCHES ?= clocks_tb ser84_tb replica_tb ibal_tb measure rl release comp deemph

# crossed corners outside CI, one ngspice run at a time
crossed: setup
	status=0; for crossing in $$($(PYTHON) bench/crossed.py --list); do \
	    $(PYTHON) bench/crossed.py run $$crossing $(CROSSED_BENCHES) || status=1; \
	done; exit $$status
```
