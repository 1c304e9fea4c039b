# lane: a 2.5 ps largest step

The lane deck ran with a 2 ps largest time step, and the edges set smaller steps where they need
them. A 4 ns piece of the deck at 2.5 ps took 12 % less CPU time than at 2 ps, with the dm
crossings 0.1 ps later. The whole ss_hot lane was run at both steps on the same deck (the settled
start, 331 simulated UI), and 2.5 ps was to be taken only if no printed figure moved by more than
the tolerance below. The tolerance was set before either run.

| Figure                      | Tolerance           |
|-----------------------------|---------------------|
| eye_height_mv               | 1 mV                |
| eye_width_ui                | 0.01 UI             |
| dm_jitter_pp_ps             | 0.3 ps              |
| dm_skew_ps                  | 0.2 ps              |
| latency_ui                  | 0.05 UI             |
| pj_per_bit                  | 1 %                 |
| model_error_pct             | 1 percentage point  |
| errors, bits                | equal               |

## 1. Results

Both runs are standalone (`python3 bench/lane.py lane --corner ss_hot FOLDER [--step 2.5]`,
schematic), each with its own block measurement and model build, and they ran at the same time on
the shared eight-core machine. The logic chose the same codes in both (FFE code 8, pcode 108,
ncode 89, ibal 0, 0, 1, 2). The following table gives every figure that moved, with the lane's
ngspice CPU time.

| Figure                  | 2 ps    | 2.5 ps  | Change   |
|-------------------------|---------|---------|----------|
| latency_ui              | 32.60   | 32.61   | +0.01    |
| eye_height_mv           | 109.09  | 108.53  | -0.56    |
| eye_width_ui            | 0.764   | 0.760   | -0.004   |
| dm_jitter_pp_ps         | 4.02    | 4.03    | +0.01    |
| model_error_pct         | -3.62   | -3.12   | +0.50    |
| Lane CPU (s)            | 1,195   | 1,078   | -9.8 %   |
| cpu_s_per_bit           | 3.607   | 3.255   |          |

The errors (0 of 254), dm_skew_ps (0.44), pj_per_bit (0.2593), supply_start_ma (4.625),
supply_mean_ma (5.970) and the model's figures did not move. Every change is within the
tolerance. The model error moves with the lane's eye height, because the model's eye (105.15 mV)
is the same in both runs.

## 2. Check at tt

The same pair was then run at tt (FFE code 8, pcode 51, ncode 47, ibal 0, 0, 1, 2), again at the
same time on the shared machine.

| Figure                  | 2 ps    | 2.5 ps  | Change   |
|-------------------------|---------|---------|----------|
| eye_height_mv           | 121.40  | 120.40  | -1.01    |
| eye_width_ui            | 0.784   | 0.776   | -0.008   |
| dm_jitter_pp_ps         | 3.03    | 2.99    | -0.04    |
| dm_skew_ps              | 0.29    | 0.30    | +0.01    |
| model_error_pct         | -2.56   | -1.75   | +0.81    |
| Lane CPU (s)            | 1,340   | 1,199   | -10.5 %  |
| cpu_s_per_bit           | 4.045   | 3.621   |          |

The latency (32.11 UI), errors (0), pj_per_bit (0.2940) and supply figures did not move. The eye
height moved by 1.009 mV (121.405 against 120.396 mV from the runs' waveforms), just past the
1 mV tolerance. The lane therefore stays at 2 ps.
