# cal: per-seed form of the search

The cal bench ran the closed-loop search (zcal in Icarus through d_cosim, against the
transistor replica and sa_comp) for each of its 16 mismatch seeds. A search took about 30 CPU s,
and the bench cost about 506 CPU s a corner. The bench now finds most seeds' codes in a
per-seed form and keeps the closed loop for a check seed and for seeds that come close to a
tie.

## 1. Where the closed loop spends its time

The time points of one search at ss_hot (seed 1101, 4,885 points over 312 ns) fall as follows.

| Part of the search | Time points |
|--------------------|-------------|
| First ns after each of the 22 comparator clock rises | 1,726 |
| First 2 ns after each code or select change | 1,498 |
| First ns after each comparator clock fall | 420 |
| Everything else (clk1 edges, 244 ns) | 1,241 |

The comparator's regeneration and the replica's settling take three quarters of the points.
The bench can only change how it simulates, not zcal's timing, so at most the last quarter could
be cut by a cheaper clock, and the codes would still have to be shown unchanged. That road was
not taken.

## 2. Per-seed form

Each seed's codes come from three kinds of run, with the seed's own threshold draws:

1. A DC sweep of one side's code (128 points) gives the replica node less the reference. The PU
   sweep holds ncode at its reset value with sel low. The PD sweep holds pcode at the PU result
   with sel high.
2. A trip run holds the codes at the code closest to balance and puts a source between the
   replica node and the comparator input. A DC sweep of that source finds where the second
   preamp balances, and a bisection of seven single-decision transients around it brackets the
   comparator's trip to 18.8 uV. A bisection that stays on one side runs again over 10 mV
   either side of zero input in ten steps.
3. cal_top runs in Icarus (bench/cal_decide.sv) with a comparator that reads a table of margins,
   the replica level less the trip, in uV. It runs once with the PU table, which gives the pcode
   for the PD sweep, and once with both tables.

The decks keep the closed loop's instance order (replica, comparator, clock buffer, select
inverter, output loads), so each instance draws the same threshold offsets as in the closed
loop. The trip run's operating point must agree with the sweep's level at the same code to
10 uV.

The seed whose least decision margin is smallest among those at or above 0.02 mV also runs the
closed loop, and the bench fails unless that run finds the same pcode, ncode and cal_fail. Every
seed with a decision margin under 0.02 mV, about one trip bracket, runs the closed loop too and
takes its codes. The driver is measured on transistors at every seed's codes, as before.
settle_ns, settle_drift_mv and the d_cosim figures now come from the seeds that ran the closed
loop. Each seed prints its least margin (margin_mv) and whether it ran the closed loop
(closed_loop). A seed that ran the closed loop also prints the per-seed form's codes
(form_pcode, form_ncode), and the bench prints margin_min_mv and closed_loops.

## 3. Comparison at ss_hot

Every run below was made at ss_hot with `python3 bench/cal.py --corner ss_hot FOLDER` or the
same functions from a script, in build/h_cal/. The closed-loop bench before the change
(before_ss_hot) cost 511.8 CPU s by its own count (514.7 s user and system, 4 min 48 s wall with
two runs at once).

The per-seed form found the same codes as the closed loop on all 16 seeds. The following table
gives them with each seed's least decision margin (bisection of ten steps over 10 mV either
side, table_ss_hot).

| Seed | pcode | ncode | Least margin (mV) |
|------|-------|-------|-------------------|
| 1101 | 111 | 87 | 0.115 |
| 1213 | 109 | 88 | 0.105 |
| 1327 | 110 | 89 | 0.091 |
| 1439 | 110 | 88 | 0.140 |
| 1543 | 111 | 90 | 0.076 |
| 1657 | 110 | 88 | 0.054 |
| 1769 | 108 | 89 | 0.040 |
| 1871 | 111 | 88 | 0.182 |
| 1987 | 111 | 88 | 0.025 |
| 2099 | 110 | 89 | 0.065 |
| 2203 | 110 | 89 | 0.162 |
| 2311 | 109 | 89 | 0.153 |
| 2423 | 110 | 89 | 0.088 |
| 2539 | 110 | 88 | 0.027 |
| 2647 | 107 | 90 | 0.171 |
| 2753 | 107 | 90 | 0.096 |

Those 16 seeds cost 259.7 CPU s without the drivers, 16.2 s a seed, because each comparator
decision on transistors costs about 0.8 s with its operating point. Centring the bisection on the
preamp's DC balance cut it to seven decisions a side and about 11.6 s a seed (seed 1101).

The bench after the change (after_ss_hot) cost 347.8 CPU s by its own count (349.5 s user and
system, 3 min 33 s wall with two runs at once), against 511.8 s before. It printed the same pcode,
ncode and cal_fail for all 16 seeds as the bench before the change, and the same z_ohm and
z_small_ohm lines. No trip run needed the wide rerun. The following table gives the figures that
changed.

| Figure | Before | After |
|--------|--------|-------|
| cpu_s | 511.8 | 347.8 |
| closed_loops | 16 | 3 |
| margin_min_mv | | 0.011 |
| settle_ns | 6.189 | 5.504 |
| settle_drift_mv | 0.0434 | 0.0215 |

Seeds 1987 (0.016 mV) and 2539 (0.011 mV) came under 0.02 mV and took the closed loop's codes,
which equal the per-seed form's. Seed 1769 (0.023 mV) was the check seed and matched. With the
bracket of 18.8 uV, the least margins moved by up to 16 uV against the ten-step runs above, which
is why seeds under about one bracket are not decided by the per-seed form. settle_ns and
settle_drift_mv are now the worst of three searches rather than of 16, so they read lower.

## 4. Runs at tt, ss_cold and ff_cold

The bench after the change ran through at tt (after_tt) in 363.4 CPU s by its own count
(365.1 s user and system, 3 min 26 s wall). No bench run before the change was made at tt. Its
z_ohm range (49.427 to 50.741 ohm), pcode range (50 to 53) and ncode range (45 to 48) are those
of the closed-loop figures of Attempt 3 in the note on the cal code steps. The following table
gives the three seeds that ran the closed loop.

| Seed | Least margin (mV) | Per-seed form | Closed loop |
|------|-------------------|---------------|-------------|
| 1213 | 0.007 | 51, 46 | 52, 47 |
| 1439 | 0.027 | 53, 46 | 53, 46 |
| 1657 | 0.000 | 53, 46 | 52, 45 |

Seeds 1213 and 1657 had a decision within one trip bracket of the trip, and there the per-seed
form and the closed loop differ by one pcode, which then moves the ncode too. Both took the
closed loop's codes. Seed 1439 was the check seed and matched. A seed this close to a tie
cannot be decided from a static trip point, because the comparator's trip also moves with the
previous decision (history_mv of the comp bench) and the replica is not fully settled at the
decision (settle_drift_mv).

The bench after the change ran through at ss_cold (after_ss_cold) in 348.5 CPU s by its own
count (349.9 s user and system, 3 min 13 s wall). No seed came under 0.02 mV. Only the check
seed 1769 (0.022 mV) ran the closed loop, and it found the per-seed form's codes (pcode 89,
ncode 79). Its z_ohm range (50.087 to 51.405 ohm) is that of Attempt 3 at ss_cold. One trip run
(seed 1327, PD side) lost its transient operating point at one bisection step and ran again wide.

At ff_cold (after_ff_cold) the bench cost 405.4 CPU s by its own count (407.4 s user and system,
3 min 39 s wall). Seeds 1327 (0.017 mV) and 2647 (0.008 mV) came under 0.02 mV, and the check
seed was 1871 (0.061 mV). All three closed loops found the per-seed form's codes. Its z_ohm range
(48.922 to 50.056 ohm) is that of Attempt 3 at ff_cold. One PD sweep (seed 2203) ran again from
the top code down.

## 5. Failures met

A PU sweep with `reltol=1e-6 vntol=1e-8` stopped without a message for seed 1213 at ss_hot
(ngspice exit 1 after 30 s). At `reltol=1e-4 vntol=1e-7` it runs in 1 s, and its levels differ
from a run at `reltol=1e-5` by at most 0.27 uV.

At tt the PD sweep of seed 2423 lost the comparator's operating point at ncode 46 (dynamic and
true gmin stepping failed, ngspice exit 1 after 31 s), and the bench stopped. The same deck ran
through with KLU, with the sweep run from code 127 down, and with gmin=1e-15, and the three
agreed to 0.03 uV. A failed sweep now runs again from the top code down, and then with KLU.

The first trip runs used a bisection of 13 steps at `reltol=1e-5` and cost 25 s a side.
The default reltol gave the same bracket at 10 s.

## 6. Not run

The bench was not run at ff_hot after the change, and not under signoff. The
per-seed form's codes were compared with the closed loop on all 16 seeds at ss_hot only. The
history of the comparator is not in the trip runs, which is why seeds near a tie go to the
closed loop.
