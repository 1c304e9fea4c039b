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
mux2, qmux, tapsel, predrv, sst_leg, ibal, pad and decap. ser84, mux41, drv_side and the top
gert_tx are built only of leaves. The channel and the far-end termination are the bench's, in
bench/channel.sp. Items that are not built yet (replica, sa_comp, the RTL, the model) are listed
in signoff/pending.

## 2. Results

The figures below come from the transistor lane (schematic, not extracted) at the typical corner
(tt, 0.70 V, 25 C), run by `make lane`, which is `signoff sim signoff/gert.toml lane --corner tt`
on bench/lane.py. The lane carries PRBS7 from the eight 2 Gb/s streams into ser84, through every
block of the data path as transistors, both pads and both sides of the channel, into the far-end
termination. Its first-cut codes are FFE code 8, pcode 37, ncode 40, release codes 0 to 3 for
groups 0 to 3, and ibal codes 3, 0, 4 and 1 for the patterns 00, 01, 10 and 11.

| Figure | Value | Source |
|--------|-------|--------|
| Bit errors | 0 of 254 compared bits | schematic, lane at tt |
| Compared bits | 254, after the latency and two tank time constants (39 UI) | schematic, lane at tt |
| Latency, RTL launch to far-end sampling point | 32.37 UI | schematic, lane at tt |
| Far-end eye height | 87.35 mVppd | schematic, lane at tt |
| Far-end eye width | 0.580 UI | schematic, lane at tt |
| Energy, 8:4 stage to the pads, clocks included | 0.304 pJ/bit | schematic, lane at tt |
| CPU time | 1.31 CPU s per simulated UI (350 UI, one ngspice thread); 1.56 in `make test`, where seven lane runs share the machine | the same run; `signoff run` in CI |
| Eye with every wire load doubled | 57.67 mVppd, 0.480 UI, 0 errors | schematic, lane at tt, wire_scale 2 |

The lane's largest time step is 2 ps. The same deck run at tt with a 1 ps step gave 88.34 mVppd,
0.584 UI, a latency of 32.34 UI and no errors, so the step moves the eye by about 1 mV. The
channel alone loses 14.00 dB at 8 GHz and 14.55 dB pad to pad (schematic, ngspice AC in
tests/test_channel.py); doc/img/channel_loss.png plots it and doc/img/eye_tt.png the eye above.

Only the typical corner is closed. The lane also runs at the four extreme corners in
`signoff run` with the same codes: ss_cold, ff_hot and ff_cold compare 254 bits with no error
(48.1, 112.2 and 125.3 mVppd), while ss_hot makes 2 errors with a closed eye. Those rows stay in
signoff/pending with their figures.

## 3. Commands

Two commands do everything on a fresh machine of this kind, each installing what it needs first
(tools/setup.sh, as CI does):

| Command | What it does |
|---------|--------------|
| `make lane` | Runs the transistor lane at the typical corner and prints its figures |
| `make test` | Runs the unit tests, then `signoff run signoff/gert.toml` |

`make plots` redraws the PNGs in doc/img from the channel and the last typical-corner lane run.
`make blocks CORNER=ss_hot` runs every block bench in bench/ at one corner, each in a run folder
of its own under build/run/.

## 4. Sign-off

`signoff` is a tool that this project needs. It is installed on the machine and is not part of
the repository. `signoff run signoff/gert.toml` runs every bench at every corner of the locked
table and judges each figure. Its last line is the verdict, and only `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything which failed stands in signoff/pending, which CI
prints. The locked limits in signoff/gert.limits.toml are an unchanged copy and are never
edited here.

## 5. Open Items

signoff/pending holds every locked row not yet met, with its reason, and every block, bench and
fault of the plan that is not built yet. doc/design_review.rst tracks the review findings and
which of them are covered today. doc/notes/ holds one note for each design failure met so far.
