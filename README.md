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

RESULTS_TABLE

## 3. Commands

Two commands do everything on a fresh machine of this kind, each installing what it needs first
(tools/setup.sh, as CI does):

| Command | What it does |
|---------|--------------|
| `make lane` | Runs the transistor lane at the typical corner and prints its figures |
| `make test` | Runs the unit tests, then `signoff run signoff/gert.toml` |

`make plots` redraws the PNGs in doc/img from the channel and the last typical-corner lane run.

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
