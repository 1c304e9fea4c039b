# GERT

GERT is a 16 Gb/s NRZ transmitter slice on ASAP7 at 0.7 V. It takes a 16-bit word at 1 GHz,
serialises it in three steps (16:8 RTL, an 8:4 stage of transistor flops and a quarter-rate 4:1
mux on four 4 GHz phases) and drives a differential pad pair through a segmented
source-series-terminated (SST) driver of 32 legs a side. The legs sit in four groups, and each
group's pre-drivers are released in a fixed order a few picoseconds apart, so the package sees
four small current steps instead of one large one. A post-cursor FFE tap, a current balancer on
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

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 2dba466, whose
`signoff run signoff/gert.toml` ran each bench at every corner that its rows name. The lane is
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
| Far-end eye height (mVppd) | 116.74 | 108.80 | 111.64 | 120.83 | 111.61 | schematic, lane |
| Far-end eye width (UI) | 0.784 | 0.772 | 0.776 | 0.784 | 0.780 | schematic, lane |
| Latency, RTL launch to far-end sampling point (UI) | 32.14 | 32.59 | 32.45 | 31.97 | 31.89 | schematic, lane |
| Pattern jitter at dm (ps pp) | 3.04 | 4.05 | 3.56 | 2.79 | 2.53 | schematic, lane |
| dm to dmb skew (ps) | 0.32 | 0.45 | 0.65 | 0.11 | 0.10 | schematic, lane |
| Energy, 8:4 stage to the pads (pJ/bit) | 0.276 | 0.248 | 0.244 | 0.317 | 0.308 | schematic, lane |
| Codes found by the logic (FFE, pcode, ncode) | 8, 34, 39 | 8, 100, 108 | 8, 74, 85 | 8, 14, 16 | 8, 6, 7 | model, lane bench |
| Model against lane eye height (%) | 0.50 | -2.70 | -3.39 | -0.59 | 0.78 | model and schematic |
| Model eye, PRBS7 at the chosen code (mVppd) | 117.32 | 105.87 | 107.87 | 120.12 | 112.49 | model, model bench |
| Model eye at FFE code 0 (mVppd) | -5.23 | -14.57 | -10.71 | -1.76 | -0.30 | model, model bench |
| PRBS31 model bits and errors | 1e6, 0 | 1e6, 0 | 1e6, 0 | 1e6, 0 | 1e6, 0 | model, model bench |

The long model run adds 1.0 mV rms of Gaussian noise at the far end and 1.0 ps rms of Gaussian
jitter at the sampling phase, seeded, and the comparator model has a stated 0.5 mV offset and
0.2 mV rms of noise. A run of 1e6 bits proves no low error rate. With every wire load doubled the
lane stays error-free at ss_hot (104.40 mVppd, 0.784 UI) and ss_cold (111.48 mVppd, 0.776 UI),
in the same run. The lane's largest time step is 2 ps, and a lane run cost 3.5 to 3.8 CPU s per
simulated UI (350 UI) with seven lanes sharing the eight cores. The channel alone loses 14.00 dB
at 8 GHz and 14.55 dB pad to pad (schematic, ngspice AC in tests/test_channel.py);
doc/img/channel_loss.png plots it, and doc/img/eye_tt.png and doc/img/eye_ss_hot.png are the
eyes of this run's lanes at tt and ss_hot.

The logic bench (no corner, typical model parameters) passes every case, raises cal_fail in the
case that cannot calibrate, and the Icarus reset test finds no unknown output in either divider
phase.

### Driver block benches and calibration

The driver's block benches on transistors are cal (zcal in d_cosim against the replica and the
StrongARM sa_comp, 16 mismatch seeds), comp, rl, deemph, release and bounce. In the same run
(schematic) every locked block row met at every corner that it names: impedance 48.96 to 51.60 ohm on every
seed and side, return loss 8.81 dB or more (8.68 dB with wire loads doubled), de-emphasis 6.20 dB
or more at code 8 with steps of 0.97 dB or less, release spread 6.80 to 10.88 ps in order, and
supply bounce 17.11 mVpp (ff_hot) and 16.66 mVpp (ff_cold) with the model's ibal table.
doc/datasheet.rst, section 4, gives every figure a corner. The project's own row code_step
(largest code step 1.5 mean steps or less) is not met (2.55 to 3.10) and stands in
signoff/pending.

## 3. Commands

Two commands do everything on a fresh machine of this kind, each installing what it needs first
(tools/setup.sh, as CI does):

| Command | What it does |
|---------|--------------|
| `make lane` | Measures the blocks, trains the logic on the model and runs the transistor lane at the typical corner |
| `make test` | Runs the unit tests (tools/run_tests.sh, modules side by side), then `signoff run signoff/gert.toml` |

`make model` runs the model bench at the typical corner and `make logic` the self-checking logic
bench with the Icarus reset test. `make plots` redraws the PNGs in doc/img from the channel and the last typical-corner lane run.
`make ibal_table` chooses the current-balance table on the model at all five corners, and
`make crossed` runs the block benches at the crossed corners of doc/notes/crossed-corners.md.
`make blocks CORNER=ss_hot` runs every block bench in bench/ at one corner, each in a run folder
of its own under build/run/.

## 4. Sign-off

`signoff` is a tool that this project needs. It is installed on the machine and is not part of
the repository. `signoff run signoff/gert.toml` runs every bench at every corner of the locked
table that its rows name and judges each figure. Its last line is the verdict, and only `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything which failed stands in signoff/pending, which CI
prints. The locked limits in signoff/gert.limits.toml are an unchanged copy and are never
edited here. signoff/gert.toml adds the project's own rows for the mux (pattern jitter at dm of
5 ps pp or less and dm to dmb skew of 1.5 ps or less at every corner), the model, lane and logic
benches, and two planted faults (tests/faults/): a copy slip in zcal's end check, caught by the
logic bench, and pad p's post legs fed dp instead of dpb, caught by the model's slow-corner eye.

signoff/gert.toml also adds the rows of the comparator and the code sweep and a third planted
fault, the rel0 and rel1 switches of one pre-driver swapped, caught by the release bench.

The `.ci/run` on a fresh clone of commit 2dba466 ended CI_EXIT=0 and SIGNOFF OPEN in
53.4 minutes on the machine's eight cores, with nothing else running: the setup and the unit
tests took about 85 s, the spec check 2766 s and the fault check 353 s. All three planted
faults were caught, and every row that failed stands in signoff/pending. Its figures are those
of section 2 and of the datasheet. It takes longer than 30 minutes because the work is long, not
because of waiting: the seven lane runs are single ngspice runs of 350 UI at 3.5 to 3.8 CPU s a UI
(about 22 CPU minutes each), and the sign-off holds eight bench runs at once, so the block benches
(cal 9 to 10 CPU minutes a corner, bounce about 25 at each fast corner) mostly wait for the lanes.
By the benches' own CPU counts the spec check is about 320 CPU minutes, and 30 minutes on eight
cores would allow at most 240.

The earlier runs failed for reasons that are fixed. In the runs on 445b924 and a7ac72a every
Verilator build of the model ran over its time-out or out of memory, because Verilator inlined
the whole parameter parser at every call of param() (doc/notes/model-build-size.md). The parser
is now compiled once, a build takes 62 CPU s and 0.3 GB instead of 507 CPU s and 2.85 GB, and
the model and lane benches share one build and one block measurement a corner (bench/memo.py,
keyed on the hash of every input). In a run on c076e8e the logic bench then failed on stale
typical parameters (doc/notes/model-params-stale.md). That run was stopped in its fault check,
and every figure that it had printed is the same in the run on 2dba466.

## 5. Open Items

signoff/pending holds every locked row not yet met, with its reason, and every block, bench and
fault of the plan that is not built yet. doc/design_review.rst tracks the review findings and
which of them are covered today. doc/notes/ holds one note for each design failure met so far.
