# lane: settled supply start and a shorter run

## 1. Start of the lane deck

The lane deck used to start with vddd and the package node at vdd and no current in the package
inductor. It then waited 39 UI after the first d8 launch (two envelope time constants of the
supply tank, 2L/R = 1.2 ns) before the first compared bit, and left 40 UI of tail for the latency
search, 350 simulated UI in all.

The package inductor now starts at the load's estimated mean current over the compared bits, with
vddd at the matching drop across the package resistance. The first compared bit is the 24th after
the first launch, and the tail is 36 UI, so a run is 331 UI. The 254 compared bits and every
printed figure are kept. Two figures are added: the start current (supply_start_ma) and the
package current that the compared bits draw in the run (supply_mean_ma). The lane stops if the
second is more than twice or less than half the first.

The lane estimates the start from its own block measurement at the corner. Each driver side is
taken as its pull-up legs at z_pu (trained pcode) and its pull-down legs at z_pd (trained ncode)
into the 100 ohm far-end load. The post tap takes (1 - v_steady / v_trans) / 2 of each side, from
the settled pad levels at the trained FFE code. A steady bit has the post legs pulling against
the main ones, and a transition bit has every leg pulling one way. The mean over the compared
pattern is then lowered for the drop that it causes. Pre-drivers, ibal and the charge of the
edges are left out, so the estimate lies under the run's own mean (4.63 against 5.97 mA at
ss_hot).

The first start was taken from the block measurement's supply-current shapes, as the model's tank
does. Those shapes have since left bench/measure.py for a deck of their own, which costs more to
run than the shorter lane saves, so the lane uses the impedances and levels instead.

## 2. Tolerance

The lane with the settled start is judged against the CI run on commit a818e87 (the old start,
350 simulated UI) at tt and ss_hot. The tolerance below was set before the new runs.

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

## 3. What sets the settling

The settled start removes less of the settling than expected, for two reasons.

The reset cycles hold the data static, so the driver draws its steady-bit current with the post
legs pulling against the main ones. At ss_hot the package carried 7.9 to 8.5 mA between 0.5 and
2.5 ns, against 5.97 mA over the compared bits. The tank therefore still steps at time zero
(by about 3.6 mA instead of 8.2 mA) and steps back when the data starts. No single start value
removes both steps, and the second decays during the settling window in the old deck and the new
one alike.

The channel still carries the level held before the first launch into bits 19 and 20. The model
on the lane's bits (model/params_tt.txt at FFE code 8, pcode 52, ncode 46, the model's own build
in the run folder) gives the following eye height against the first compared bit. The model
holds the first bit before the sequence, as the lane holds the reset level.

| First compared bit | Model eye height (mV) |
|--------------------|-----------------------|
| 0 to 18            | 94.35 to 105.25       |
| 19 and 20          | 115.01                |
| 21 to 100          | 118.27                |

The first compared bit must therefore be bit 21 or later, and 24 leaves 3 UI. In the ss_hot run
the eye stayed at 109.09 mV and 0.764 UI with the first compared bit moved from 24 to 29 (from
the run's own waveform). The change of a bit's far-end sample one PRBS7 period later falls from
16 to 22 mV over bits 0 to 7 to a floor of 1.4 to 8.5 mV from bit 8 on. That floor does not
decay, because 127 bits are not a whole number of 8-bit words, so bit k and bit k + 127 pass
through different serializer and mux phases. It is therefore not a settling check and the lane
does not print it.

## 4. Tail

The eye and the bit compare sample up to 1.5 UI past the latency's whole UI. With 36 UI of tail
and 2 UI spare, the run holds a latency of up to 37 UI, 4.4 UI over the largest seen (32.6 UI at
ss_hot). A longer latency fails the run, because its samples fall outside the waveform.

## 5. Runs

The new deck was run standalone (`python3 bench/lane.py lane --corner CORNER FOLDER`, schematic)
at ss_hot and tt, each with its own block measurement and model build. Both ran at 2 ps beside
runs at 2.5 ps (see the note on the step trial) and other benches on the shared eight-core
machine. The logic chose FFE code 8 and ibal 0, 0, 1, 2 at both corners, with pcode 108 and
ncode 89 at ss_hot and pcode 51 and ncode 47 at tt. The following table compares them with the
CI run on a818e87.

| Figure                  | ss_hot CI | ss_hot new | tt CI   | tt new  |
|-------------------------|-----------|------------|---------|---------|
| errors                  | 0         | 0          | 0       | 0       |
| latency_ui              | 32.60     | 32.60      | 32.11   | 32.11   |
| eye_height_mv           | 109.09    | 109.09     | 121.40  | 121.40  |
| eye_width_ui            | 0.764     | 0.764      | 0.784   | 0.784   |
| dm_jitter_pp_ps         | 4.07      | 4.02       | 3.05    | 3.03    |
| dm_skew_ps              | 0.45      | 0.44       | 0.32    | 0.29    |
| pj_per_bit              | 0.258     | 0.2593     | 0.292   | 0.2940  |
| model_error_pct         | -3.61     | -3.62      | -2.56   | -2.56   |
| supply_start_ma         |           | 4.625      |         | 4.893   |
| supply_mean_ma          |           | 5.970      |         | 6.413   |
| simulated_ui            | 350       | 331        | 350     | 331     |
| Lane ngspice CPU (s)    |           | 1,195      |         | 1,340   |
| cpu_s_per_bit           |           | 3.607      |         | 4.045   |

Every figure is within the tolerance of section 2. The largest changes are the jitter (0.05 ps
at ss_hot), the skew (0.03 ps at tt) and the energy (0.7 % at tt). The eye, width, latency and
model error are unchanged to the printed digit. The CI run's lane CPU time a corner is not
recorded here. At the same CPU time a UI the run is 5.4 % shorter (331 against 350 UI), which is
about 70 s a lane at ss_hot.

The block measurement took 154 s at ss_hot and 157 s at tt (without the supply run, which has
left it), and the whole standalone bench 1,433 s and 1,571 s (user and system time).

These runs printed one more figure, settle_drift_mv (9.29 mV at ss_hot, 6.50 mV at tt), the
largest change of a compared bit's far-end sample one PRBS7 period later. Section 3 explains why
it was then removed.

## 6. Probes and what was not run

Two short probes of the tt lane deck (FFE code 8, pcode 52, ncode 46, ibal 3, 0, 4, 1) started
the package at 6.73 mA from the supply-current shapes of model/params_tt.txt. They ran to 1.6 ns
(89 CPU s) and 4.6 ns (292 CPU s) and showed the static current of the reset cycles (about
9.8 mA) against about 7.3 mA once the data ran. The model build for the channel probe took 71 s.

The old deck was not run again on this tree, and no corner other than tt and ss_hot was run with
the new one. The start was not set to the static current of the reset cycles, and the channel was
not started at its DC state. Either would need a value that the lane does not measure today.
