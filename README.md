# GERT

GERT is a 16 Gb/s NRZ transmitter slice on ASAP7 at 0.7 V. It takes a 16-bit word at 1 GHz,
serialises it in three steps (16:8 RTL, an 8:4 stage of transistor flops and a quarter-rate 4:1
mux on four 4 GHz phases) and drives a differential pad pair through a segmented
source-series-terminated (SST) driver of 32 legs a side. The legs sit in four groups, and each
group's pre-drivers are released in a fixed order a few picoseconds apart. The package tank rings
far slower than that spread, so on data it sees the four steps as one, and the order lowers the
bounce only when the groups leave idle, 4 ns apart (doc/datasheet.rst, section 6). A post-cursor FFE tap, a current balancer on
the driver supply and replica calibration complete the slice. It is a pre-layout design on the
ASAP7 predictive BSIM-CMG models, simulated in ngspice.

## 1. Block Diagram

```
 word[15:0]   1 GHz     8 x 2 Gb/s       4 x 4 Gb/s        16 Gb/s, main dm and post dp
 --> [ser16to8 RTL] --> [ser84] -------> [mux41] --+-> [tapsel] -> [predrv, 3 a group] -> [sst_leg 2x32] -> pads -> channel
        ^ clk2, clk1      ^ ck2             ^ ph0..3 |       ^ FFE code    ^ release code          ^ pcode, ncode
        +------[div2 x2]--+------[clkrx]<---+        +-> [tapsel, predrv copies] -> [ibal] on vddd
                                  ^ four 4 GHz phases from the bench          [replica] + [sa_comp] -> zcal (RTL)
```

The blocks in spice/ are hand-written subcircuits, one a file. Leaves are clkrx, div2, dff_ret,
mux2, qwin, qmux, tapsel, predrv, sst_leg, replica, ibal, pad and decap. ser84, mux41, drv_side,
driver and the top gert_tx are built only of leaves. The channel and the far-end termination are
the bench's, in bench/channel.sp.

The logic is SystemVerilog in rtl/: the PRBS7 and PRBS31 generators, the 16:8 serialiser on
clk2, the register block, the impedance search zcal and the bring-up sequencer seq, joined in
gert_logic. doc/datasheet.rst lists its pins and registers. The real-number model in model/ is
built around that logic in Verilator. It takes its parameters from block simulations at the same
corner (bench/measure.py: driver impedance against code, the settled levels of every FFE code,
edge and group delays, the replica's curves and the channel's step response through both pads).
The logic calibrates on the model's replica and comparator, the testbench sweeps the FFE code
through the registers and keeps the code with the largest eye, and the transistor lane then runs
with the codes that the logic found.

## 2. Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 6a3f925, with an
empty HOME under `taskset -c 0,1` and other runs on cores 2 to 7 for its first 12 minutes, whose `signoff run signoff/gert.toml` ran each bench
at every corner that its rows name. Each lane and model bench measured the blocks and built the
model in its own run folder. The lane is
the transistor lane (schematic, not extracted): PRBS7 from the eight 2 Gb/s streams into ser84,
through every block of the data path as transistors, both pads and both sides of the channel,
into the far-end termination. It uses the FFE code, pcode and ncode that the logic found on the
model at the same corner, the ibal codes of the model's table at that FFE code and the release
codes 0 to 3 of the release register's reset value. The model figures come from the model bench
(Verilator, parameters measured on transistors at that corner). The following table gives the
lane and model figures a corner.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|--------|----|--------|---------|--------|---------|--------|
| Bit errors, of 254 compared bits | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Far-end eye height (mVppd) | 124.89 | 107.14 | 112.90 | 127.90 | 130.09 | schematic, lane |
| Far-end eye width (UI) | 0.820 | 0.828 | 0.816 | 0.824 | 0.828 | schematic, lane |
| Latency, RTL launch to far-end sampling point (UI) | 32.18 | 32.71 | 32.56 | 32.00 | 31.88 | schematic, lane |
| Pattern jitter at dm (ps pp) | 1.75 | 2.10 | 1.80 | 1.96 | 1.71 | schematic, lane |
| dm to dmb skew (ps) | 1.03 | 1.07 | 0.87 | 1.27 | 1.05 | schematic, lane |
| Spread of the four slot means at dm (ps) | 0.44 | 0.53 | 0.50 | 0.40 | 0.36 | schematic, lane |
| Energy, 8:4 stage to the pads (pJ/bit) | 0.309 | 0.272 | 0.268 | 0.355 | 0.349 | schematic, lane |
| Codes found by the logic (FFE, pcode, ncode) | 8, 48, 48 | 8, 104, 92 | 8, 86, 81 | 8, 19, 23 | 8, 10, 15 | model, lane bench |
| Model against lane eye height (%) | -4.57 | 0.23 | -2.16 | 1.03 | -0.20 | model and schematic |
| Model eye, PRBS7 at the chosen code (mVppd) | 118.76 | 107.42 | 110.32 | 129.17 | 129.64 | model, model bench |
| Model eye at FFE code 0 (mVppd) | -4.07 | -13.86 | -9.79 | -0.54 | 1.35 | model, model bench |
| PRBS31 model bits and errors | 1e6, 0 | 1e6, 0 | 1e6, 0 | 1e6, 0 | 1e6, 0 | model, model bench |
| Calibration at +-3 mV comparator offset, farthest from 50 ohm | 51.33 | 51.94 | 51.76 | 48.54 | 48.49 | model, model bench |
| Error-rate estimate, log10 | -65.0 | -62.9 | -65.5 | -69.4 | -67.6 | model, budget.py |
| Bathtub width at 1e-12 (UI) | 0.438 | 0.438 | 0.453 | 0.438 | 0.453 | model, budget.py |

The long model run adds 1.0 mV rms of Gaussian noise at the far end and 1.0 ps rms of Gaussian
jitter at the sampling phase, seeded, and the comparator model has a stated offset of 3 mV (three
times the comp_offset row's 1.0 mV sigma) and 0.2 mV rms of noise. The logic trains at +3 mV,
and the model bench runs the calibration alone at +3 and at -3 mV (the project's own row
model_cal_offset, 45 to 55 ohm). A run of 1e6 bits proves no low error rate. The error-rate
estimate is model/budget.py's statistical eye on the model's single-bit response at the trained
codes, every other bit an equally likely symbol, with the same 1.0 mV and 1.0 ps rms taken as
Gaussian and integrated whole, and a stated 5 ps pp of deterministic jitter (the dm_jitter row's
limit) as a dual Dirac. It is an estimate under those assumptions, not a measurement. At tt the
model bench also compares a fresh measurement with the committed model/params_tt.txt, which the
logic bench reads, and fails beyond each column's stated tolerance. doc/img/bathtub_ss_hot.png
plots its bathtub and doc/img/training_ss_hot.png the model's calibration search and FFE sweep at
ss_hot.
With every wire load doubled the lane stayed error-free at every corner (`make wire2x` on
7e218c0, one run a corner outside the sign-off, before the repairs of DR26 to DR29, which were
not run with doubled wire loads; datasheet, section 7). The lane starts the
package inductor and vddd at the pattern's current and simulates 331 UI. Its largest time step
is 2 ps, and a lane bench cost 790 to 835 CPU s in this run with its block measurements and
model build (2.07 to 2.21 CPU s per simulated UI of the transistor lane, two lanes at a time on
the two cores). The channel alone loses 14.00 dB at 8 GHz and
14.55 dB pad to pad (schematic, ngspice AC in tests/test_channel.py); doc/img/channel_loss.png
plots it, and doc/img/eye_tt.png and doc/img/eye_ss_hot.png are the eyes of this run's lanes at
tt and ss_hot. The bathtub and the
training trace come from this run's model bench at ss_hot.

The logic bench (no corner, typical model parameters) passes every one of its 22 cases, among
them register writes while the groups drive, the FFE pick against eyes that the bench measures
itself and a failed calibration followed by a good one, which clears cal_fail. It raises
cal_fail in the case that cannot calibrate, and the Icarus reset test finds no unknown output in
either divider phase. The PRBS modes are simulated in Verilator (rtl/tb/prbs_tb.sv in
tests/test_rtl.py), because under Icarus 13 gert_logic sends zeros on d8 in MODE 1 and MODE 2.

### Driver block benches and calibration

The driver's block benches on transistors are cal (zcal deciding on each of 16 mismatch seeds'
replica sweeps and sa_comp trip point, with one or more seeds a corner run closed-loop in
d_cosim as a check), comp, rl, deemph, release, bounce and ibal. In the eight-core `.ci/run` on
70dcee2 (schematic), whose row figures equal those of the run on 6a3f925 wherever both ran, every
locked block row met at every corner that it names: impedance 48.89 to 51.29 ohm on every
seed and side with no failed seed, calibrated at the corner itself (datasheet, section 5),
return loss 9.02 dB or more (8.89 dB with wire loads
doubled), de-emphasis 7.24 dB or more at code 8 with steps of 0.97 dB or less, release spread
6.89 to 11.46 ps in order with every gap 1.72 ps or more, each pad judged
single-ended into 100 ohm across the pads with an ideal vddd (datasheet, section 6, gives the
channel's case), and supply bounce 19.96 mVpp (ff_hot) and 18.67 mVpp (ff_cold) with the
model's ibal table. Every trim slot of a driver leg has its own resistor to the pad, so the
largest code step is 1.008 to 1.020 mean steps (the project's own row code_step, 1.5 or
less). The balancer's own-bit share, the project's own row ibal_own_share, is missed at every
corner (0.179 at ss_hot to 0.672 at ff_cold against 0.8). doc/datasheet.rst, section 4, gives
every figure a corner.

### Logic

The logic goes through the kit's stock OpenROAD flow (flow/run.sh) with no route violation,
setup slack 48.29 ps and hold slack 38.75 ps at the slow corner, 132.82 ps and 18.56 ps at the
fast corner, with a 5 % derate and clk1's source latency behind clk2 from the clocks bench with
its real loads (flow bench on the routed netlist and its parasitics, the run on 6a3f925, one
router thread). The detailed route took 411 CPU s and 412 s of wall time. doc/img/layout.png
draws the routed block of a standalone flow run on 4a6f6aa, the same floorplan. The SDC holds
d8 to 250 ps less ser84's setup from the clk2 port (doc/datasheet.rst, section 9).

## 3. Commands

Two commands do everything on a fresh machine of this kind, each installing what it needs first
(tools/setup.sh, as CI does):

| Command | What it does |
|---------|--------------|
| `make lane` | Measures the blocks, trains the logic on the model and runs the transistor lane at the typical corner |
| `make test` | Runs the unit tests (tools/run_tests.sh, modules side by side), then `signoff run signoff/gert.toml` |

`make model` runs the model bench at the typical corner, `make logic` the self-checking logic
bench with the Icarus reset test, and `make flow` the logic through the stock OpenROAD flow with
its timing at both corners and the layout plot. `make plots` redraws the PNGs in doc/img from the channel, the last typical-corner lane run and
the last sign-off's model bench at ss_hot (bathtub and training trace).
`make wire2x` runs the lane with every wire load doubled, `make bounce_variants` the bounce
cases that no row judges (ibal off, every group at once, the idle exits) and
`make release_variants` the release spread with every group switching at once on PRBS7 edges,
each at every corner or at one (`CORNER=ss_hot`), with the figures in build/run/. `make ibal_table` chooses the
current-balance table on the model at all five corners, with the supply shapes of
bench/supply.py, and
`make crossed` runs the block benches at the crossed corners of doc/notes/crossed-corners.md.
`make blocks CORNER=ss_hot` runs every block bench in bench/ at one corner, each in a run folder
of its own under build/run/.

## 4. Sign-off

`signoff` is a tool that this project needs. It is installed on the machine and is not part of
the repository. `signoff run signoff/gert.toml` runs every bench at every corner of the locked
table that its rows name and judges each figure. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything which failed stands in
signoff/pending, which CI prints. The locked limits in signoff/gert.limits.toml are an unchanged
copy and are never edited here. signoff/gert.toml adds the project's own rows for the mux
(pattern jitter at dm of 5 ps pp or less, dm to dmb skew of 1.5 ps or less and a spread of the
four quarter-rate slot means of 1.0 ps or less, at every corner), the comparator, the code
sweep and the calibration (no failed seed), the balancer's own-bit share (0.8 or more), the
benches, and four planted faults (tests/faults/): a copy
slip in zcal's end check, caught by the logic bench; pad p's post legs fed dp instead of dpb,
caught by the model's slow-corner eye; the rel0 and rel1 switches of one pre-driver swapped,
caught by the release bench with each pad judged single-ended; and a floorplan whose core margin reads 100 um for 1 um, which
leaves clk2 and d8 pinned far from the core, caught by the flow's setup slack at the slow corner
after the global route.

The latest two `.ci/run`s ran on fresh clones of commit 70711a0 in scratch folders, with an
empty HOME, alone on the machine: under `taskset -c 0,1` in 71.7 minutes and on all eight cores
in 21.8 minutes. Both ended `SIGNOFF OPEN` with exit 0: every row passed but ibal_own_share,
which stands in signoff/pending, and all four faults were caught. 70711a0 differs from the
sign-off runs below in its decks as well as in documents (the cal bench's decision guard, the
bounce deck on the lane's data path, the benches wired from driver.sp), and doc/notes/ci-time.md,
section 12, gives its CPU time a bench. The earlier runs: the one on commit 6a3f925 ran
under `taskset -c 0,1`, the size of this machine kind's standard machine, with other runs on
cores 2 to 7 for its first 12 minutes, and ended `SIGNOFF FAIL` because the cal bench's closed
loop found no operating point at ss_cold (the replica and sa_comp sat powered down there; every
other row passed and every fault was caught). Commit 70dcee2 mends that deck and changes nothing
else that the sign-off runs, and its run on all eight cores, alone on the machine, ended
`SIGNOFF OPEN` with exit 0: every row passed but ibal_own_share, which stands in
signoff/pending, and all four faults were caught. The two-core run was not repeated on 70dcee2.
The CPU s column of the runs on 70711a0, 70dcee2 and 6a3f925 is the sum that the benches print, not the process tree's
total. The runs on 5187c47 and 6a38ba3 came before the circuit repairs, the two on 96d4839 before
those, and earlier runs, on b7f3f13, e20f6e0 and 14006cc, ran two at a time on one machine or
before the flow's last changes. The following table gives their times.

| Run | Commit | Cores | Verdict | Wall | CPU s | Spec check | Fault check |
|-----|--------|-------|---------|------|-------|------------|-------------|
| `.ci/run` | 70711a0 | 0 and 1, alone | exit 0, `SIGNOFF OPEN gert`, ibal_own_share pending | 71.7 min (4,299 s) | 7,669 printed | 3,854 s | 394 s |
| `.ci/run` | 70711a0 | 0 to 7, alone | exit 0, `SIGNOFF OPEN gert`, ibal_own_share pending | 21.8 min (1,310 s) | 7,841 printed | 1,055 s | 220 s |
| `.ci/run` | 70dcee2 | 0 to 7, alone | exit 0, `SIGNOFF OPEN gert`, ibal_own_share pending | 24.1 min (1,443 s) | 8,834 printed | 1,131 s | 261 s |
| `.ci/run` | 6a3f925 | 0 and 1, beside other runs for 12 min | exit 2, `SIGNOFF FAIL gert`, cal at ss_cold | 80.0 min (4,798 s) | 8,145 printed, cal at ss_cold not counted | 4,213 s | 515 s |
| `.ci/run` | 6a38ba3 | 0 to 7, alone | exit 0, `SIGNOFF PASS gert` | 23.4 min (1,402 s) | 9,971 | 1,133 s | 213 s |
| `.ci/run` | 5187c47 | 0 and 1, alone | exit 0, `SIGNOFF PASS gert` | 82.6 min (4,955 s) | 9,807 | 4,353 s | 525 s |
| `.ci/run` | 96d4839 | 0 to 7, alone | exit 0, `SIGNOFF PASS gert` | 25.1 min (1,508 s) | 10,719 | 1,204 s | 240 s |
| `.ci/run` | 96d4839 | 0 and 1, alone | exit 0, `SIGNOFF PASS gert` | 85.1 min (5,107 s) | 10,044 | 4,519 s | 498 s |
| `.ci/run` | 14006cc | 0 to 7, alone | CI_EXIT=0, `SIGNOFF PASS gert` | 38.9 min (2,332 s) | 15,216 | 1,511 s | 744 s |
| `.ci/run` | e20f6e0 | 2 to 7, beside the next | CI_EXIT=0, `SIGNOFF PASS gert` | 47.3 min (2,837 s) | 15,506 | 2,070 s | 713 s |
| `.ci/run` | b7f3f13 | 0 and 1, beside the others | `SIGNOFF FAIL gert`, fault_circuit_model not caught, CI_EXIT=2 | 126.0 min (7,558 s) | 14,891 | 6,338 s | 1,113 s |
| `.ci/run` | b7f3f13 | 2 to 7, beside the last | `SIGNOFF FAIL gert`, fault_circuit_model not caught | 49.6 min (2,978 s) | 16,109 | 2,325 s | 575 s |

On 5187c47 every row passed, the project's own row model_cal_offset among them, and all four
planted faults were caught, the layout fault after the global route. On 96d4839 every row passed
and all four planted faults were caught, on both core counts, and every lane and model figure
came out as on e20f6e0. b7f3f13 took the model's
settled levels from a copy of driver.sp's wiring, so the planted slip in driver.sp did not
reach the model; e20f6e0 takes them from driver.sp and differs from b7f3f13 in that and in
taking KLU out of the impedance sweep (doc/notes/measure-levels-op.md,
doc/notes/measure-impedance-klu.md). 96d4839 differs from e20f6e0 in the flow bench: the router
runs on half the cores of the affinity (one thread on two cores), and the bench times the
global route and detail-routes only when setup is met there, so the planted layout fault stops
after the global route.

The plan aims at 30 minutes on eight cores and the design review at 100 minutes on two, where CI
stops at 120. The two-core run on 5187c47 took 82.6 minutes, against 85.1 on 96d4839. Its
benches printed 8,636 CPU s in the spec check, of which the five lanes took 4,679 (884 to 969
each), and 995 in the fault check. Against 96d4839 the model bench grew from 648 to 769 CPU s
(at tt it measures the supply shapes again and compares them and the block figures with
model/params_tt.txt, and every corner folds the estimate's whole jitter tail and runs the
calibration at both comparator offsets), the lanes fell from 4,916 to 4,679 and the flow from
761 to 655. On eight cores 6a38ba3 took 23.4 minutes, against 25.1 on 96d4839, held by a lane
with its measurement and build. The lane and model benches
measure and build for themselves, the sign-off runs only rows that it judges, and the unjudged
cases are make targets (`make wire2x`, `make bounce_variants`, `make release_variants`). doc/notes/ci-time.md gives the
CPU time of every bench a run, the levers taken and the arithmetic of each round.

## 5. Open Items

signoff/pending holds every part of the plan that is not built or not met yet, with its reason:
the project's own row ibal_own_share, missed at every corner after three recorded attempts
(best 0.178 at ss_hot against 0.8, doc/notes/ibal-own-share.md), the stretch row
release_gap_stretch and the plan's 15 ps pad edge at ss_hot, and the benches' finds in files
that the work which found them did not change. While ibal_own_share is missed and listed there,
the sign-off ends `SIGNOFF OPEN`, not `SIGNOFF PASS`.
doc/design_review.rst tracks the review findings and which of them are covered today.
doc/notes/ holds one note for each design failure met so far.
