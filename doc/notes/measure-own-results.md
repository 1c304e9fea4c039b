# Block measurements owned by each bench

## 1. Design

bench/measure.py measures the blocks that the real-number model needs at one corner: the replica
curves, the driver impedance against code, the settled levels of every FFE code, the edge and
group delays, the channel step responses and the comparator. It no longer runs the supply deck.
The vddd current shapes (drv_shape_*, ibal_unit_*) and the tank values (tank_l, tank_r, tank_c)
feed only the model's tank, so they moved to bench/supply.py, which reuses the deck pieces and
the Runner of measure.py and writes FOLDER/supply.txt.

The lane and model benches each run measure.py into their own run folder and build model_tb
there. The shared store (bench/memo.py and build/memo) is removed, and the unit tests build the
model in temporary folders.

Under the sign-off (SIGNOFF_DIR set) measure.JOBS is 1, so measure.py, cal.py and bounce.py run
one ngspice at a time. Standalone, two run at once.

## 2. The model without supply shapes

The tank reads its part of the parameter file only when an entry named tank_*, drv_shape_* or
ibal_unit_* is present, and then every one of them must be there (a missing name stops the run
as before). Without them vddd is held at the supply and no current is drawn. The train mode then
prints `supply_shapes = 0` and neither vdd_pp_mv nor vdd_pp_off_mv, and model_run refuses either
figure when the flag is 0. The bounce mode stops with "bounce mode needs the supply shapes", and
tools/choose_ibal.py refuses a given parameter file without them. When choose_ibal measures a
corner itself, it runs measure.py and supply.py and joins the two files (supply.merge).

The logic still steps through ibal on and off before the long run when the shapes are missing,
and only the two bounce recordings are skipped. The PRBS31 generator restarts at its seed when
its mode is selected, so the long run sees the same bits.

The train mode was run at tt on the measure.py file alone and on the same file joined with the
supply part. The following table gives the printed figures. Every line of train.log (calibration
search included) is the same in both runs apart from the supply lines and Verilator's timing
lines.

| Figure              | Without shapes | With shapes |
|---------------------|---------------:|------------:|
| eye_height_mv       | 118.21         | 118.21      |
| eye_width_ui        | 0.844          | 0.844       |
| eye_phase_ui        | 0.188          | 0.188       |
| cursor_ui           | 20             | 20          |
| bits                | 1000000        | 1000000     |
| errors              | 0              | 0           |
| ffe_code            | 8              | 8           |
| pcode, ncode        | 51, 47         | 51, 47      |
| cal_done, cal_fail  | 1, 0           | 1, 0        |
| eye_code0_mv        | -5.57          | -5.57       |
| eye_code4_mv        | 69.11          | 69.11       |
| eye_code8_mv        | 118.21         | 118.21      |
| ibal_c00 to c11     | 0 0 1 2        | 0 0 1 2     |
| cmp_decision_ps     | 107.9          | 107.9       |
| supply_shapes       | 0              | 1           |
| vdd_pp_mv           | not printed    | 15.47       |
| vdd_pp_off_mv       | not printed    | 18.33       |

The model sources before this change, run on the earlier tt measurement (which still held the
shapes), printed the same train.log line for line apart from the new supply_shapes line. The
parameters of the new measure.py and supply.py runs equal that earlier measurement in every
value (6695 and 2563 entries).

## 3. Runs and CPU

All runs are at tt and standalone in build/h_model/, except the last, which ran under signoff
sim. CPU seconds are those of ngspice as the scripts print them, or user plus system time of the
whole command where marked. The machine was shared with other runs, which moved single decks by
up to 50 % (the three step runs took 27.4 s before and 40.9 s here with the same decks).

The following table compares the block measurement before and after the split.

| Run                 | Before (s) | After (s) |
|---------------------|-----------:|----------:|
| supply              | 199.6      | moved     |
| impedance           | 56.3       | 65.4      |
| levels              | 47.2       | 39.4      |
| transient           | 32.0       | 28.1      |
| step0 to step2      | 27.4       | 40.9      |
| comparator          | 8.8        | 8.8       |
| replica_pu and _pd  | 1.3        | 1.3       |
| measure.py total    | 372.5      | 183.9     |

The following table lists the other runs.

| Command                                                | Folder                       | CPU (s)      |
|--------------------------------------------------------|------------------------------|-------------:|
| `measure.py --corner tt` (wall 139.5 s)                | measure_tt                   | 184.9 (time) |
| `supply.py --corner tt` (wall 239.1 s)                 | supply_tt                    | 205.4 (time) |
| `supply.py --corner tt --params ...`, model bounce     | supply_model_tt              | 268.4 (time) |
| model_run.build of model_tb (wall 74.9 s, 0.34 GB)     | model_build                  | 86.0 (time)  |
| model_run.train, measure.py parameters only            | train_noshapes               | 6.8 (time)   |
| model_run.train, joined parameters                     | train_shapes                 | 7.0 (time)   |
| levels by DC sweep (section 5)                         | levels_op_tt                 | 188.7        |
| `signoff sim signoff/gert.toml model --corner tt`      | build/signoff/gert.sim.model | 253.1 (time) |

In the last run measure.py ran under the sign-off, one ngspice at a time, and took 168.6 CPU s
of ngspice. The model bench printed `supply_shapes = 0` and the same eye, long-run and training
figures as in section 2, and its four rows were met (eye 118.21 mVppd, 1000000 bits, 0 errors,
BER estimate 1e-220.27).

supply.py prints the driver's mean current a pattern at FFE codes 0 and 8, the balance units'
own-bit and next-bit currents at code 7 and, with --params, the model's vddd bounce at every FFE
code with the ibal table and with ibal off. At tt the bounce at FFE code 8 was 15.47 mV with the
table and 18.35 mV off, against 15.47 mV and 18.33 mV in the train mode, which records the
logic's own PRBS7. Over all FFE codes the largest was 31.14 mV with the table and 72.72 mV off,
both at FFE code 0.

## 4. Failures met

The scan of the parameter names in tank_rn stopped the Verilator build on WIDTHTRUNC, because
first() and next() of an associative array return int. The loop now compares them with 0.

model_run.simulate in a folder that did not exist yet reported the executable as not found,
since the folder is the working directory of the run. It now makes the folder first.

## 5. Levels by operating point

The settled levels were also taken from one DC sweep over the 18 states (FFE code and data
state decoded from one swept source, slot shunts and pre-driver nodesets as in the impedance
deck). The levels agreed with the transient within 0.035 mV at every code, but the sweep took
188.7 CPU s against 39.4 s for the transient, since every state change started gmin stepping.
The transient was kept.

## 6. What was not run

Only tt was run. tools/choose_ibal.py (`make ibal_table`) was not run, and the ibal table is
unchanged. The lane bench was not run.
