==================================
GERT Transmitter Slice Datasheet
==================================

GERT is a 16 Gb/s NRZ transmitter slice on ASAP7 at 0.7 V. It takes a 16-bit word at 1 GHz and
drives a differential pad pair through a source-series-terminated driver of 32 legs a side, in
four segment groups that are released a few picoseconds apart. The slice is calibrated against a
1 % reference resistor through a replica and a StrongARM comparator. It is a pre-layout design
on the ASAP7 predictive BSIM-CMG models, simulated in ngspice. Every figure below says whether it
comes from the schematic (transistors) or from the real-number model, and names the run that
made it.

1. Description
==============

The word is serialised in three steps. The 16:8 step is RTL on the 2 GHz clock clk2, the 8:4
step is a row of transistor retiming flops on the same clock, and the 4:1 step is a quarter-rate
mux on four 4 GHz phases. The mux gives the main stream dm (bit n), the post stream dp
(bit n-1) and the stream d2 (bit n-2) that keys the current balancer.

.. code-block:: text

    word[15:0]  1 GHz    8 x 2 Gb/s      4 x 4 Gb/s       16 Gb/s, dm and dp
    --> [ser16to8 RTL] --> [ser84] ------> [mux41] --+-> [tapsel] -> [predrv, 3 a group] -> [sst_leg 2x32] -> pads
           ^ clk2, clk1      ^ ck2            ^ ph0..3 |      ^ FFE code    ^ release code          ^ pcode, ncode
           +------[div2 x2]--+-----[clkrx]<---+        +-> [ibal] on vddd, from dm, dmb, dp, dpb, d2
                                     ^ four 4 GHz phases            [replica] + [sa_comp] -> zcal (RTL)

Each side of the driver has four groups of eight legs. Two legs of every group can be switched
to the post tap by the thermometer FFE code, so each code adds about 1 dB of de-emphasis. Each
group's pre-drivers carry switched MOS gate loads under a 2-bit release code, which sets the
order in which the groups switch. The driver and its pre-drivers draw from vddd, which reaches
the die through 0.3 nH and 0.5 ohm onto 10 pF of decoupling. The current balancer ibal draws a
coded current from vddd for each pattern of (transition now, transition one bit earlier), so that
the pattern current seen by the package is flattened.

The logic block gert_logic runs on the 1 GHz word clock clk1, and its 16:8 serialiser runs on
the 2 GHz clock clk2. It serialises the mission word or a PRBS7 or PRBS31 pattern onto eight
2 Gb/s streams, calibrates the pull-up and pull-down impedance codes by binary search, holds the
FFE, release and current-balance codes, and brings the driver up after reset. Calibration starts
by itself once the reset is released.

2. Pins
=======

The following table lists the pins of gert_logic. Every output leaves a flop except reg_rdata,
which decodes reg_addr directly.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Pin
     - Direction
     - Width
     - Function
   * - clk1
     - in
     - 1
     - 1 GHz word clock, divided from clk2
   * - clk2
     - in
     - 1
     - 2 GHz serialiser clock
   * - por_n
     - in
     - 1
     - Power-on reset, active low. It resets every flop at once and is released inside the
       block two rising clk1 edges after it goes high.
   * - reg_we
     - in
     - 1
     - Register write strobe, taken on the rising edge of clk1
   * - reg_addr
     - in
     - 5
     - Register address
   * - reg_wdata
     - in
     - 16
     - Register write data
   * - reg_rdata
     - out
     - 16
     - Contents of the register at reg_addr. Unused bits and unmapped addresses read 0.
   * - word
     - in
     - 16
     - Mission data, taken on the rising edge of clk1. Bit 0 is sent first.
   * - d8
     - out
     - 8
     - Eight 2 Gb/s streams to ser84, launched on the rising edge of clk2. Stream j carries
       bits j and j + 8 of each word, bit j in the first clk2 cycle of the word.
   * - ffe_sel
     - out
     - 8
     - FFE code as a thermometer, ffe_sel[k-1] high when the code is k or more
   * - pcode
     - out
     - 7
     - Pull-up trim code of the driver. Code 127 turns every trim unit on.
   * - ncode
     - out
     - 7
     - Pull-down trim code of the driver. Code 127 turns every trim unit on.
   * - release_code
     - out
     - 8
     - Release code, 2 bits a group, group 0 in [1:0]
   * - ibal_code
     - out
     - 12
     - Current-balance code, 3 bits for each pattern of (transition now, transition one bit
       earlier). Patterns 00, 01, 10 and 11 sit in [2:0], [5:3], [8:6] and [11:9].
   * - group_active
     - out
     - 4
     - Group enables, one a group. A low bit parks its group's legs in the pre-drivers,
       groups 0 and 2 pulling up and groups 1 and 3 pulling down.
   * - cmp_clk
     - out
     - 1
     - Comparator clock
   * - rep_sel
     - out
     - 1
     - Replica node at the comparator. Low selects the pull-up node against 3vdd/4 and high
       selects the pull-down midpoint against vdd/2.
   * - rep_pcode
     - out
     - 7
     - Pull-up code of the replica and of its copy on the pull-down side
   * - rep_ncode
     - out
     - 7
     - Pull-down code of the replica
   * - cal_active
     - out
     - 1
     - Powers the replica and sa_comp. High from reset through the power wait and both
       searches, low otherwise, so the two blocks are powered down outside calibration.
   * - cmp_q, cmp_qb
     - in
     - 1 each
     - Comparator SR latch outputs. cmp_q high means that the selected node is above its
       reference. A decision is taken only while the two differ.
   * - cal_done
     - out
     - 1
     - High once a calibration has ended and its codes are loaded, whether it passed or failed
   * - cal_fail
     - out
     - 1
     - High when the last calibration failed. A later successful calibration or por_n clears
       it. While it is high the driver takes the default codes unless the override is set.

3. Register Map
===============

Registers are written on the rising edge of clk1 while reg_we is high and read back at once on
reg_rdata. The driver takes the FFE, release, current-balance and impedance codes only while every
group is idle, so a code written in mission is held in its register and reaches the driver the
next time the groups are parked (mode idle or a calibration restart). A writable register reads
back the value it holds, whether or not the driver has taken it yet; PCODE and NCODE, which are
read only, give the codes at the driver. Once the groups are parked the two agree. The following
table lists the registers.

.. list-table::
   :header-rows: 1
   :widths: 9 16 7 9 7 52

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x00
     - CTRL
     - [0]
     - 0
     - W
     - Writing 1 restarts the calibration. The groups are parked one at a time first. Reads 0.
       The codes found are held until the next calibration (reset or this write), so the
       impedance then follows the die's temperature and supply. Write 0x1 again once the die
       has reached its operating temperature (section 5).
   * -
     -
     - [1]
     - 0
     - RW
     - Override. When set, the driver takes PCODE_OVERRIDE and NCODE_OVERRIDE instead of the
       calibrated codes. Every CTRL write sets this bit to the value written, so 0x1 restarts the
       calibration and clears the override, and 0x3 restarts it with the override kept.
   * - 0x01
     - MODE
     - [1:0]
     - 0
     - RW
     - Data source: 0 mission word, 1 PRBS7, 2 PRBS31, 3 idle. Idle parks every group and sends
       zeros. A PRBS starts from its all-ones seed each time it is selected.
   * - 0x02
     - FFE
     - [3:0]
     - 0
     - RW
     - FFE code, 0 to 8. A write above 8 is refused and leaves the code. An accepted write
       loads IBAL from IBAL_TABLE at the new code. Reads back the code written at once; the
       driver takes it while every group is idle.
   * - 0x03
     - RELEASE
     - [7:0]
     - 0xE4
     - RW
     - Release codes in the order of the release_code pin. The reset value gives groups 0 to 3
       codes 0 to 3.
   * - 0x04
     - IBAL
     - [11:0]
     - 0x000
     - RW
     - Current-balance code in the order of the ibal_code pin. Reads back the code written or
       loaded from IBAL_TABLE at once; the driver takes it while every group is idle.
   * - 0x05
     - PCODE
     - [6:0]
     - 52
     - R
     - Pull-up code at the driver: the calibrated code (the default after a failed
       calibration), or PCODE_OVERRIDE under the override, as last taken while every group
       was idle
   * - 0x06
     - NCODE
     - [6:0]
     - 46
     - R
     - Pull-down code at the driver: the calibrated code (the default after a failed
       calibration), or NCODE_OVERRIDE under the override, as last taken while every group
       was idle
   * - 0x07
     - PCODE_OVERRIDE
     - [6:0]
     - 52
     - RW
     - Pull-up code used while the override is set
   * - 0x08
     - NCODE_OVERRIDE
     - [6:0]
     - 46
     - RW
     - Pull-down code used while the override is set
   * - 0x09
     - STATUS
     - [0]
     - 0
     - R
     - cal_done
   * -
     -
     - [1]
     - 0
     - R
     - cal_fail
   * -
     -
     - [4:2]
     - 0
     - R
     - Sequencer state
   * -
     -
     - [7:5]
     - 0
     - R
     - Sequencer state in which the first failure since the last good calibration was seen
       (0 after a good calibration)
   * -
     -
     - [10:8]
     - 0
     - R
     - Cause of the first failure since the last good calibration (0 after a good
       calibration)
   * - 0x10 + k
     - IBAL_TABLE[k]
     - [11:0]
     - 0x000
     - RW
     - Current-balance code for FFE code k, k = 0 to 8. Code 0 turns the balancer off. A
       write to the entry of the FFE code in use also loads IBAL, so the table may be written
       before or after the FFE code; a write to any other entry leaves IBAL.

The default codes 52 and 46 are the replica's balance codes at the typical corner and give
50.12 and 50.13 ohm there (cal bench's DC sweep, schematic, on 672da46). They are loaded after a
failed calibration and stay in use until a calibration succeeds, which clears cal_fail and the
failure fields and loads its own codes.

The sequencer states in STATUS are encoded as shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - Value
     - State
     - Action
   * - 0
     - POWER_WAIT
     - Waits 32 clk1 cycles after reset.
   * - 1
     - CAL_PU
     - Pull-up search, with a time-out of 924 clk1 cycles
   * - 2
     - CAL_PD
     - Pull-down search, with the same time-out
   * - 3
     - LOAD
     - Loads the calibrated codes, or the default codes when this calibration failed.
   * - 4
     - RELEASE
     - Groups 0 to 3 leave idle one at a time, 4 clk1 cycles apart.
   * - 5
     - MISSION
     - Every group drives.
   * - 6
     - PARK
     - Groups 3 to 0 return to idle one at a time, 4 clk1 cycles apart.
   * - 7
     - IDLE
     - Every group is idle.

A comparator decision waits 8 clk1 cycles after each code change, then raises cmp_clk and takes
cmp_q no earlier than 4 cycles later. After each 7-bit search the comparator is read twice three
codes below the result and twice three codes above, clamped to 0 and 127. The failure causes are
encoded as shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Value
     - Cause
     - Condition
   * - 0
     - none
     - No failure
   * - 1
     - decision time-out
     - cmp_q equalled cmp_qb for 32 clk1 cycles after cmp_clk rose.
   * - 2
     - no flip
     - The readings below and above the result agree. The comparator is stuck or the target
       lies beyond the code range.
   * - 3
     - wrong flip
     - The reading below the result is high and the one above is low.
   * - 4
     - unsteady
     - The two readings at one end differ, as from an alternating comparator.
   * - 5
     - calibration time-out
     - A search did not finish within its time-out.

The current-balance table is not held in the logic's reset values. The host writes it into
IBAL_TABLE after reset, from model/ibal_table.txt, which the model chose for all five corners
(section 6). The FFE code is 0 after reset, so the write of entry 0 loads IBAL, and a later FFE
write loads the entry of its code. The model bench and the lane load the table the same way,
through the registers.

The logic bench checks these rules in mission and in idle (cases writes_while_driving,
readback_staged_and_applied, ctrl_write_sets_override and ibal_table_write_reloads_current).
Writing IBAL directly, as the model bench does to measure the bounce with the balancer off,
holds until the next FFE write or the next write to the table entry of the code in use.

4. Characteristics
==================

Every figure in this section comes from the `.ci/run` on a fresh clone of commit bbdaa61 (all
eight cores, alone, empty HOME), whose `signoff run signoff/gert.toml` ran each bench at every corner that
its rows name, at the five
corners of the locked table (tt at 0.70 V and 25 C; ss at 0.665 V and 105 C or 0 C; ff at
0.735 V and 105 C or 0 C; passives 1.2 times at ss and 0.8 times at ff). Schematic means the
transistor netlist of spice/ with estimated wire loads, not an extracted layout. The following
table gives the rows of the block benches, the worst value at each corner.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - Source
   * - Impedance after calibration, 16 seeds (45 to 55 ohm)
     - 49.72 to 50.76
     - 49.81 to 51.29
     - 49.85 to 51.29
     - 49.15 to 50.29
     - 48.89 to 49.98
     - schematic, cal
   * - Seeds run (16 or more)
     - 16
     - 16
     - 16
     - 16
     - 16
     - schematic, cal
   * - Seeds run closed-loop
     - 12
     - 16
     - 16
     - 14
     - 13
     - schematic, cal
   * - Failed calibrations among the seeds (0, own row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, cal
   * - Return loss to 8 GHz (8 dB or more)
     - 10.42
     - 9.02
     - 9.18
     - 11.06
     - 11.16
     - schematic, rl
   * - Return loss, wire loads doubled (8 dB or more, stretch)
     - 10.24
     - 8.89
     - 9.04
     - 11.00
     - 11.10
     - schematic, rl
   * - De-emphasis at code 8 (6 dB or more)
     - 7.38
     - 7.54
     - 7.49
     - 7.29
     - 7.24
     - schematic, deemph
   * - Largest de-emphasis step (1.2 dB or less)
     - 0.935
     - 0.965
     - 0.963
     - 0.932
     - 0.936
     - schematic, deemph
   * - De-emphasis at code 0 (within 0.1 dB)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - schematic, deemph
   * - Release spread, worst pad single-ended (4 to 12.5 ps)
     - 9.38
     - 11.46
     - 10.21
     - 8.93
     - 6.89
     - schematic, release
   * - Release spread, pad p and pad n (ps)
     - 9.38, 9.00
     - 11.22, 11.46
     - 10.21, 10.01
     - 8.93, 8.88
     - 6.89, 7.04
     - schematic, release
   * - Least gap between groups in order (1 ps or more)
     - 1.73
     - 2.21
     - 1.87
     - 1.84
     - 1.72
     - schematic, release
   * - Gaps, least to greatest (2 to 4 ps, stretch)
     - 1.73 to 4.83
     - 2.21 to 5.65
     - 1.87 to 5.49
     - 1.84 to 4.30
     - 1.72 to 4.04
     - schematic, release
   * - Supply bounce, PRBS7 at code 8 (40 mVpp or less)
     - not a row here
     - not a row here
     - not a row here
     - 23.65
     - 19.88
     - schematic, bounce
   * - Comparator offset sigma, 32 seeds (1.0 mV or less, own row)
     - 0.648
     - 0.686
     - 0.670
     - 0.696
     - 0.636
     - schematic, comp
   * - Comparator decision at 0.1 mV (2000 ps or less, own row)
     - 129.5
     - 181.2
     - 171.7
     - 118.2
     - 99.8
     - schematic, comp
   * - Code sweep monotonic (own row)
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic, cal
   * - Largest code step, mean steps (1.5 or less, own row)
     - 1.012
     - 1.020
     - 1.019
     - 1.009
     - 1.008
     - schematic, cal
   * - Code margin to 0 or 127, codes (1 or more, own row)
     - 46
     - 15
     - 35
     - 20
     - 12
     - schematic, cal
   * - ibal own-bit share, least pattern (0.8 or more, own row, missed)
     - 0.494
     - 0.179
     - 0.295
     - 0.597
     - 0.672
     - schematic, ibal

The release rows come from the release bench, which drives 100 ohm across the pads from an ideal
vddd (section 6). The bounce bench runs only at the fast corners, where its row is judged. The
following table gives the lane's figures (schematic, lane bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Bit errors, of the compared bits
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0 of 254
   * - Far-end eye height (mVppd)
     - 124.89
     - 107.14
     - 112.90
     - 127.90
     - 130.09
   * - Far-end eye width (UI)
     - 0.820
     - 0.828
     - 0.816
     - 0.824
     - 0.828
   * - vddd peak to peak over the compared bits (mVpp, 40 or less, own row)
     - 15.80
     - 16.55
     - 13.32
     - 23.54
     - 19.79
   * - Pattern jitter at dm (ps pp, 5 or less, own row)
     - 1.75
     - 2.10
     - 1.80
     - 1.96
     - 1.71
   * - dm to dmb skew (ps, 1.5 or less, own row)
     - 1.03
     - 1.07
     - 0.87
     - 1.27
     - 1.05
   * - Spread of the four slot means at dm (ps, 1.0 or less, own row)
     - 0.44
     - 0.53
     - 0.50
     - 0.40
     - 0.36
   * - Codes found by the logic (FFE, pcode, ncode)
     - 8, 48, 48
     - 8, 104, 92
     - 8, 86, 81
     - 8, 19, 23
     - 8, 10, 15
   * - Model against lane eye height (%, within 20)
     - -4.57
     - 0.23
     - -2.16
     - 1.03
     - -0.20

The lane starts the package inductor and vddd at the pattern's current, estimated from the
lane's own measured impedances and levels at the trained codes, and compares 254 bits of PRBS7
from 24 UI after the first launch, at the measured latency. It simulates 331 UI. A run of this
length proves no low error rate. The model's long run adds 1.0 mV rms of Gaussian
noise at the far end and 1.0 ps rms of Gaussian jitter at the sampling phase, seeded, and its
comparator has a stated offset and 0.2 mV rms of noise on top of the offset and decision time
measured on sa_comp at the corner. The stated offset is a worst case of 3 mV, three times the
comp_offset row's limit on sa_comp's offset sigma (1.0 mV), at which the logic trains, and the
model bench runs the calibration alone at +3 mV and at -3 mV (model, table below).

.. image:: img/eye_tt.png
.. image:: img/eye_ss_hot.png

The eyes above are the lanes of the `.ci/run` on 70dcee2 at tt and ss_hot (schematic), whose eye
height, width and errors the lanes of bbdaa61 repeated to the printed digit. doc/img/channel_loss.png
plots the channel's loss, 14.00 dB at 8 GHz for the ladder alone and 14.55 dB pad to pad
(schematic, ngspice AC in tests/test_channel.py).

model/budget.py estimates the error rate from the model's single-bit response at the trained
codes: every other bit is an equally likely symbol, the far-end noise is Gaussian at 1.0 mV rms,
and the sampling time moves by Gaussian jitter of 1.0 ps rms (the figures of the model's long
run), integrated over the whole Gaussian, and by a deterministic dual Dirac of 5 ps peak to peak.
The dual Dirac is an assumption, not a measurement: the pattern jitter at dm, which the model's
pulse response does not hold, taken at the dm_jitter row's limit. It is an estimate under those
assumptions, not a measurement. Until commit 799c51c the Gaussian was cut at 4 sigma, which
dropped the tail that sets the rate (DR31, doc/notes/budget-jitter-cut.md, which gives the
figures without the dual Dirac and with the old cut on the waveforms of commit ff00b6e). The
following table gives the model bench's figures (model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Error-rate estimate at the best phase, log10 (-12 or less, stretch)
     - -64.95
     - -62.91
     - -65.49
     - -69.44
     - -67.62
   * - Bathtub width at 1e-12 (UI)
     - 0.438
     - 0.438
     - 0.453
     - 0.438
     - 0.453
   * - Model eye, PRBS7 at the chosen code (mVppd)
     - 118.76
     - 107.42
     - 110.32
     - 129.17
     - 129.64
   * - PRBS31 bits and errors of the long run
     - 1e6, 0
     - 1e6, 0
     - 1e6, 0
     - 1e6, 0
     - 1e6, 0
   * - Calibration at +3 mV: pcode, ncode; z_pu, z_pd (ohm)
     - 48, 48; 51.33, 49.48
     - 104, 92; 51.94, 49.59
     - 86, 81; 51.76, 49.63
     - 19, 23; 50.64, 48.97
     - 10, 15; 50.72, 49.32
   * - Calibration at -3 mV: pcode, ncode; z_pu, z_pd (ohm)
     - 56, 45; 48.98, 50.46
     - 115, 86; 49.46, 51.16
     - 96, 76; 49.32, 50.99
     - 25, 21; 48.54, 49.73
     - 16, 14; 48.49, 49.72
   * - Impedance farthest from 50 ohm of the two, model_cal_offset (45 to 55, own row)
     - 51.33
     - 51.94
     - 51.76
     - 48.54
     - 48.49

The calibration rows are z_pu and z_pd of the corner's own measurement at the
codes that the logic's calibration found on the model; the logic trained at +3 mV, so its codes
are those of the first row. At tt the bench also compared model/params_tt.txt, the logic bench's
parameters, with its own fresh measurement: all 40 columns within their tolerances
(bench/typical.py), the largest difference 0.000 of its tolerance.

.. image:: img/bathtub_ss_hot.png
.. image:: img/training_ss_hot.png

The bathtub is that estimate against the sampling phase at ss_hot, and the training trace shows
the model's calibration search (at +3 mV) and the logic's FFE sweep at ss_hot, both from the
model bench's run at ss_hot in the `.ci/run` on 70dcee2, drawn by `python3 tools/plot_budget.py
ss_hot FOLDER ".ci/run on 70dcee2, model bench"` with the bench's printed figures in that
folder's command.log (model). The model bench of bbdaa61 printed the same figures at ss_hot.

5. Calibration
==============

The calibration bench finds each seed's codes with the real zcal RTL deciding on that seed's
transistors, with the bench's 1 % reference of 600 ohm times rref_scale. Every FinFET carries a
threshold offset of 31 mV / sqrt(nfin), drawn with a fixed seed, and 16 seeds run at every
corner. For each seed a DC sweep of every code gives the replica node of each side, a trip run
brackets sa_comp's trip point to 18.8 uV, and zcal (cal_top in Icarus) searches on the margins
between the two. At every corner the seed with the smallest margin above 0.02 mV also runs the
closed loop, zcal inside the ngspice transient (d_cosim with Icarus) against the replica and
sa_comp, and the bench fails unless both find the same codes. A seed whose margin falls under
0.02 mV, about one trip bracket, takes its codes from the closed loop. At ss_hot the per-seed
form and the closed loop found the same codes on all 16 seeds (doc/notes/cal-search-cost.md).
The whole driver is then measured at the codes found, with the same seed's offsets, at its DC
output level into 100 ohm. The following table gives the figures of the `.ci/run` on commit
70dcee2 (schematic, eight cores), which checked two to eight seeds a corner in the closed loop
(2, 8, 2, 2 and 3 from tt to ff_cold).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - z_ohm, least to greatest
     - 49.72 to 50.76
     - 49.81 to 51.29
     - 49.85 to 51.29
     - 49.15 to 50.29
     - 48.89 to 49.98
   * - z_small_ohm, least to greatest
     - 51.01 to 52.39
     - 51.43 to 53.69
     - 51.35 to 53.39
     - 50.51 to 51.77
     - 50.01 to 51.20
   * - pcode found
     - 50 to 53
     - 107 to 112
     - 88 to 92
     - 20 to 23
     - 12 to 14
   * - ncode found
     - 46 to 47
     - 87 to 91
     - 77 to 80
     - 21 to 22
     - 14 to 16
   * - Failed searches of 16
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Comparator offset sigma (mV), 32 seeds
     - 0.648
     - 0.686
     - 0.670
     - 0.694
     - 0.636
   * - Comparator worst offset (mV)
     - 1.709
     - 1.759
     - 1.709
     - 1.803
     - 1.663
   * - Decision at 1 mV / 0.1 mV (ps)
     - 112.2 / 129.3
     - 152.5 / 181.1
     - 147.0 / 171.7
     - 98.9 / 118.2
     - 88.0 / 99.7

The impedance figures hold at the temperature and supply at which the calibration ran, because
the logic holds pcode and ncode until the next calibration (reset, or a CTRL write of 0x1, which
parks the groups first). The table above and the impedance row of section 4 come from
calibrations at each corner itself and do not cover a die that is calibrated cold and then
heats: codes found at the slow corner at 0 C and held while the die reaches 105 C put the
pull-up above 55 ohm. The calibration is therefore run again (CTRL 0x1) once the die has reached
its operating temperature.

These are the cal and comp benches of that run. The driver decks of the cal bench set every
pre-driver, leg and slot node to its static level with nodesets, so each operating point solves
directly (doc/notes/cal-code-steps.md, section 3.3). The replica and sa_comp take their power from the
logic's cal_active output (section 8), and the closed loop starts its operating point at
cal_active's reset level, because the blocks' operating point does not solve with them powered
down (doc/notes/cal-power-down.md).

Each trim slot of a leg has its own resistor to the pad, so every code step adds the same
conductance. The code sweep of the same run gave a largest step of 1.008 to 1.020 mean steps
and 1.001 to 1.003 against the local slope, monotonic at every corner, with the found codes at
least 12 codes from either end (ff_cold). A seed whose search fails counts -1 in that code
margin, so the code_margin row fails with it, and the project's own row cal_fail_count holds
the failed seeds at 0. The default codes 52 and 46, loaded after a failed calibration, are the
replica's balance codes at tt (section 3).

z_ohm is the large-signal impedance, (vddd - Vpad) / I for the pull-up and Vpad / I for the
pull-down, of each pad's side in both data states. The small-signal impedance is higher because
a leg's FET is in triode. sa_comp is a StrongARM latch behind two resistor-loaded preamplifiers,
with a NOR latch on its outputs. Its offset is measured over 32 seeds at both common modes of the
search (3 vdd/4 and vdd/2) by a bisection that the comparator itself decides.

6. Orderly Turn-On and Supply
=============================

The four groups are released in the order 0, 1, 2, 3 by the pre-driver loads under release codes
0, 1, 2 and 3 (RELEASE reset value 0xE4). Each load is an NMOS gate capacitor to vss paired with
a PMOS gate capacitor to vddd of equal size, switched by the release bit and its complement, so
both edges of the pre-driver's first stage take the same step (6 + 6 gate fins at code 1,
13 + 13 at code 2). The release bench steps each group alone, on the main tap at FFE code 0 and
on the post tap at FFE code 8, in both directions, and takes the 50 % crossing of each group's
step on each pad single-ended. The following table gives its figures into 100 ohm across the
pads with an ideal vddd, the worst over both pads, taps and directions (schematic, `python3
bench/release.py --corner CORNER FOLDER` on commit 2d42981, whose pre-driver and driver are
today's).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Spread, pad p (ps)
     - 9.38
     - 11.22
     - 10.19
     - 8.93
     - 6.89
   * - Spread, pad n (ps)
     - 9.00
     - 11.46
     - 10.08
     - 8.88
     - 7.04
   * - Least gap (ps)
     - 1.73
     - 2.21
     - 1.87
     - 1.84
     - 1.72
   * - Gaps, least to greatest (ps)
     - 1.73 to 4.83
     - 2.21 to 5.65
     - 1.87 to 5.49
     - 1.84 to 4.30
     - 1.72 to 4.04
   * - Move of the P to N offset from group 0 to group 3 (ps)
     - 0.69
     - 0.66
     - 0.31
     - 0.50
     - 1.00

With the earlier loads, NMOS gate capacitors to vss alone, the same single-ended bench gave
spreads of 12.21, 13.63, 12.96, 11.91 and 4.59 ps, least gaps of 1.09, 1.67, 1.34, 0.91 and
0.63 ps and an offset move of 5.3 to 6.4 ps, so the release_spread row failed at the slow corners
and release_order at the fast ones. The bench had taken padp - padn, which averaged the two pads
(doc/notes/predrv-release-single-ended.md). The stretch row of 2 to 4 ps for every gap is missed
at every corner, because code 2 steps about 2.4 times code 1 to keep the least gap at ff_cold
and the chains' own delays differ by tap and direction.

Into the channel and the far end, with vddd through the package, the groups stay in order at
every corner, as the specification asks, and the spread stays within the release_spread row's
limits, but the least gap is smaller than into 100 ohm and falls below the release_order row's
1 ps at the cold corners.

`make release_variants` switches every group at once on the edges of a PRBS7 period and takes
each group's crossing from its own legs on each pad. The groups then spread by 9.72, 12.01,
10.96, 9.28 and 7.50 ps at tt, ss_hot, ss_cold, ff_hot and ff_cold, with least gaps of 2.19,
1.38, 1.87, 2.17 and 2.10 ps, and at ss_hot the spread moves from 7.2 to 12.0 ps with the pattern
(schematic, on commit 2d42981, 184 to 222 CPU s a corner). No row judges these figures.

The supply bounce is the 2.6 to 3.2 GHz tank of the package and the decoupling, driven by the
pattern current. The current balancer ibal draws a coded current for each pattern of (transition
now, transition one bit earlier). Each unit is 3/64 of a driver side built as the driver's leg,
trimmed by pcode and ncode (doc/notes/ibal-tracking.md). ibal decodes the mux outputs dm, dmb,
dp, dpb and d2 itself: 12-fin input inverters, AOI22 gates for the transitions, and a NAND2 and
an inverter for each pattern enable, four stages from dm to the unit gates against a tapsel and
three pre-driver stages from dm to a leg gate, so its units switch with the legs. It replaced
copies of a tapsel and a whole pre-driver ahead of a three-stage decode, which switched the units
about one pre-driver after the legs (doc/notes/ibal-own-share.md).

The ibal bench (`python3 bench/supply.py --shares`) splits each pattern's unit current at code 7
into the bit that keys it and the next, in the supply run's bit windows, which start half a UI
after the 50 % point of the source edge. The following table gives the least own-bit share over
the patterns (schematic, integration runs on commit 556fea5 outside the sign-off).

.. list-table::
   :header-rows: 1

   * - Own-bit share, least of four patterns
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Balancer fed from dm directly
     - 0.494
     - 0.179
     - 0.295
     - 0.597
     - 0.672
   * - Balancer behind pre-driver copies, before
     - 0.057
     - -0.147
     - -0.134
     - 0.218
     - 0.338

The project's own row ibal_own_share asks 0.8 or more at every corner and is missed. In these
windows dm crosses 13.6 ps (tt) to 16.7 ps (ss_hot) after the window starts, and the legs switch
35 to 63 ps after dm, so a balancer that switches with the legs keeps only part of its charge in
its own window. Three decodes were tried (doc/notes/ibal-own-share.md), and the row stands in
signoff/pending with these figures. The model carries each pattern's own-bit and next-bit shape,
so its bounce follows the units as they are.

The model chose one table for all five corners (model/ibal_table.txt, tools/choose_ibal.py on
measurements at every corner of the repaired slice). At FFE code 8 it holds codes 1, 2, 2 and 3
for patterns 00, 01, 10 and 11, and the model's worst corner gives 20.51 mVpp against 34.71 with
ibal off. The bounce bench carries the lane's data path: four 4 GHz clock phases with 15 ps edges
into clkrx, mux41 on four PRBS7 streams, the driver and ibal, and each pad into its own channel
and the far end, with vddd fed through 0.3 nH and 0.5 ohm onto the decoupling. It takes vddd over
one PRBS7 period at FFE code 8 and the replica's codes. Under the sign-off it runs only the row's
case at the fast corners. `make bounce_variants` runs every case at every corner (or one, `make
bounce_variants CORNER=ff_hot`). The following table gives its figures (schematic, `python3
bench/bounce.py --variants --corner CORNER FOLDER`, tt and the slow corners on commit 28646fa, the
fast corners on 1a1377f, whose bench is the same, runs outside the sign-off). The pad edge is the
time in which the differential pad voltage passes from -30 % to +30 % of its largest level.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - vddd, model table (mVpp, row at ff: 40 or less)
     - 15.96
     - 16.71
     - 12.93
     - 23.65
     - 19.88
   * - vddd, ibal off (mVpp)
     - 19.67
     - 17.73
     - 17.23
     - 25.70
     - 25.27
   * - vddd, every group released at once (mVpp)
     - 15.08
     - 14.65
     - 11.90
     - 21.78
     - 19.55
   * - vddd over the idle exit, one group every 4 ns (mVpp)
     - 13.32
     - 11.40
     - 10.97
     - 15.92
     - 15.34
   * - vddd over the idle exit, every group at once (mVpp)
     - 13.93
     - 11.22
     - 10.95
     - 19.37
     - 19.21
   * - Pad edge, release codes, rise / fall (ps)
     - 7.83 / 7.79
     - 10.48 / 10.56
     - 9.30 / 9.24
     - 7.10 / 7.09
     - 6.26 / 6.21
   * - Pad edge, every group at once, rise / fall (ps)
     - 7.04 / 6.92
     - 9.41 / 9.51
     - 8.48 / 8.31
     - 6.25 / 6.25
     - 5.62 / 5.52

The bench agrees with the lane's own vddd within 0.15 mVpp at every corner when it runs at the
lane's codes (doc/notes/bounce-lane-drive.md). The earlier deck, with a two-inverter data drive
and a 100 ohm load, read 19.96 mVpp at ff_hot against 23.65 now, and it credited the table with
7.2 to 12.0 mVpp and the release order with up to 4.1 mVpp. On the lane's drive and load the
table takes 1.0 (ss_hot) to 5.4 mVpp (ff_cold) off the bounce. The table was chosen on the model,
whose supply shapes still come from the two-inverter drive, and the model reads 3.4 mVpp under
the bench at ff_hot (signoff/pending, supply_shapes_drive). The row supply_bounce is met with
16 mVpp to spare. At FFE code 0, which no row judges, the same deck gives 48.51 mVpp at ff_hot and
43.08 mVpp at ff_cold with the table (93.50 and 88.12 with ibal off), because every leg then takes
the whole step and the table sits at ibal's top code for two patterns (doc/notes/bounce-ffe0.md,
signoff/pending, bounce_ffe0).

Idle parks every leg in its pre-driver, groups 0 and 2 pulling up and groups 1 and 3 pulling
down, so both pads sit at the common mode. The pre-driver's first stage is an AOI21 on the
group's active line (doc/notes/idle-select-delay.md). seq releases the groups one at a time,
GROUP_GAP_CYCLES (4) word-clock cycles apart. The bounce bench holds the data at a run of ones,
lets the groups leave idle in order 0 to 3, 4 ns apart, and takes vddd from the first exit to
2.4 ns after the last. Into the channel each exit also steps the pads' common level, which draws
from vddd until the line's reflection returns, so the exits move vddd further than into the
earlier 100 ohm load (15.92 against 9.17 mVpp at ff_hot on the same deck otherwise).

The release order was measured on the lane itself at the fast corners, against every group
released at once (`make lane_release_variants`, schematic, the lane of commit 9616890 in
build/run/lane_release0/CORNER, outside the sign-off). The following table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot, release codes 0, 1, 2, 3
     - ff_hot, every group at once
     - ff_cold, release codes 0, 1, 2, 3
     - ff_cold, every group at once
   * - Lane vddd over the compared bits (mVpp)
     - 23.54
     - 21.63
     - 19.79
     - 19.26
   * - Far-end eye height (mVppd)
     - 127.90
     - 130.72
     - 130.09
     - 131.56
   * - Far-end eye width (UI)
     - 0.824
     - 0.828
     - 0.828
     - 0.828
   * - Bit errors of 254
     - 0
     - 0
     - 0
     - 0
   * - Energy (pJ/bit)
     - 0.3549
     - 0.3512
     - 0.3487
     - 0.3454
   * - Bounce bench, idle exit (mVpp)
     - 15.92
     - 19.37
     - 15.34
     - 19.21

On PRBS7 the release order buys nothing. With every group at once the lane's vddd moves 1.91
(ff_hot) and 0.53 mVpp (ff_cold) less, the far-end eye is 2.8 and 1.5 mV taller, and the pad edge
is 0.6 to 0.9 ps faster on the bounce bench. The bench shows the same at tt and the slow corners
(0.9 to 2.1 mVpp less at once). The package tank rings at 1/(2 pi sqrt(0.3 nH x 10 pF)), 2.9 GHz
or a 344 ps period, while the groups spread over 6.9 to 11.5 ps, so an edge reaches the tank as one
pulse whichever way the groups are released. The release codes also switch gate load onto every
pre-driver's first stage, charged from vddd on each edge. Neither effect was run apart. The
order does buy something where the steps are far apart: at the idle exit, 4 ns between groups
lets each step ring out before the next, and the order takes 3.5 (ff_hot) and 3.9 mVpp (ff_cold)
off the exit's bounce. At tt and the slow corners the exit moves vddd by about 11 to 14 mVpp
either way. The order costs pad edge, because the spread adds to the edge: the driver deck's pad
edge (bench/driver_tb.sp, 20 to 80 %, into 100 ohm, schematic, commit 11e9724) is 12.21 ps rising
and 11.65 ps falling at tt and 15.68 and 15.27 ps at ss_hot with the release codes, against 10.94
and 10.48 ps at tt and 13.82 and 13.56 ps at ss_hot with every group at once (integration runs
on commit 556fea5). The plan's 15 ps at ss_hot is met only with every group at once, and stands
in signoff/pending.


7. Doubled Wire Loads
=====================

ASAP7's analog devices are not drawn, so extraction is replaced by doubling every wire load
(wire_scale 2). The sign-off runs the rl bench at wire_scale 2 at every corner. The lane at
wire_scale 2 is `make wire2x`, at every corner or at one (`make wire2x CORNER=ss_hot`), one lane
at a time, and no longer a sign-off row. The wire-2 eyes below come from `make wire2x
CORNER=<corner>` on commit 7e218c0, the five corners run side by side, each pinned to a core of
its own (build/run/wire2x). The wire-1 eyes and both return losses come from the `.ci/run` on
commit 14006cc (eight cores); the lane and rl benches are the same on both commits. The following
table gives how the far-end eye and the return loss move from wire_scale 1 to 2 (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye height, wire 1 / 2 (mVppd)
     - Eye width, wire 1 / 2 (UI)
     - Return loss, wire 1 / 2 (dB)
   * - tt
     - 121.40 / 122.59
     - 0.784 / 0.776
     - 10.42 / 10.24
   * - ss_hot
     - 109.09 / 104.77
     - 0.764 / 0.772
     - 9.02 / 8.89
   * - ss_cold
     - 112.43 / 111.97
     - 0.772 / 0.772
     - 9.16 / 9.02
   * - ff_hot
     - 128.44 / 129.78
     - 0.788 / 0.784
     - 11.03 / 10.97
   * - ff_cold
     - 129.99 / 131.13
     - 0.796 / 0.788
     - 11.14 / 11.07

Doubling the wire loads takes 4.3 mV off the eye at ss_hot and 0.5 mV at ss_cold, adds 1.1 to
1.3 mV at tt and at the fast corners, and moves the eye width by 0.008 UI or less. The return
loss falls by 0.06 to 0.18 dB at every corner. Every lane at wire_scale 2 is error-free (254
bits each), with latency 31.94 to 32.84 UI and dm pattern jitter 2.47 to 4.09 ps pp. The lanes
at wire_scale 2 spent 3.55 to 3.84 CPU s a simulated UI with the two-core `.ci/run` and the
other four lanes beside them. The wire-2 eyes agree within 0.01 mV with those of the lanes of
commit a818e87 that this table gave before, which predated the lane's settled supply start.

8. Energy
=========

Energy is taken from the ideal vdd and vddd supplies over the compared bits of the lane, from the
8:4 stage to the pads, clocks included, at FFE code 8. The following table gives the figures of
the `.ci/run` on commit 70dcee2 (schematic) beside those of the `.ci/run` on e20f6e0, before the
repairs of DR26 to DR29.

.. list-table::
   :header-rows: 1

   * - Corner
     - Energy (pJ/bit)
     - Before the repairs
   * - tt
     - 0.309
     - 0.294
   * - ss_hot
     - 0.272
     - 0.259
   * - ss_cold
     - 0.268
     - 0.256
   * - ff_hot
     - 0.355
     - 0.340
   * - ff_cold
     - 0.349
     - 0.335

The stretch row asks 0.6 pJ/bit or less at tt. The figure rose by 4 to 5 % at every corner. The balancer's new table at FFE code 8 (1, 2, 2 and 3 against 0, 0, 1 and 2)
sinks more current from vddd, and the trimmed clock loads add 178 gate fins on the clock
phases, which took the figure at tt from 0.2946 to 0.2967 pJ/bit on their own (lane at tt,
doc/notes/clocks-phase-loads.md). The lane with every group released at once draws 0.3068
against 0.3093 pJ/bit at tt (datasheet, section 6).

The replica and sa_comp are not in the lane. The logic's cal_active output powers them only
through the power wait and both searches. The following table gives what they draw from vdd at
the balance codes (schematic, `bench/run_deck.sh bench/cal_power_tb.sp CORNER FOLDER` on commit
9db1e89, whose replica and sa_comp are today's). Powered down, the figures of tt and the cold
corners are the discharge of their nodes rather than leakage, so they bound the leakage from
above. While they calibrate, the two blocks would add 0.077 to 0.114 pJ/bit at 16 Gb/s; powered
down they add 0.054 fJ/bit at most.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrating (mW)
     - Powered down (uW)
   * - tt
     - 1.483
     - 0.054
   * - ss_hot
     - 1.242
     - 0.373
   * - ss_cold
     - 1.231
     - 0.032
   * - ff_hot
     - 1.818
     - 0.856
   * - ff_cold
     - 1.802
     - 0.054

9. Logic Implementation
=======================

The logic goes through the kit's stock OpenROAD flow for ASAP7 by flow/run.sh (flow/config.mk,
flow/gert_logic.sdc and flow/pins.tcl), with synthesis at the slow corner, the slow and fast
corners in the flow, and a 5 % derate (set_timing_derate -early 0.95 and -late 1.05 in the
SDC). clk2 runs at 2 GHz and clk1 at 1 GHz, both rising at 0, and clk1 carries the divider's
delay behind clk2 as source latency (set_clock_latency -source -min and -max): 25.5 to 46.8 ps
in the flow, and in the bench's sessions 42.7 to 46.8 ps at the slow corner (ss_hot and ss_cold)
and 25.5 to 28.0 ps at the fast one (ff_hot and ff_cold). The values are those of the clocks
bench at each corner, with clkrx loaded by the real mux41 and ser84 and clk2 and clk1 by the
logic's routed clock loads, in flow/clk1_latency.tcl as written by `python3
tools/clk1_latency.py` on commit b8b4b89 (doc/notes/flow-clk1-latency.md,
doc/notes/clocks-phase-loads.md). Before those loads the range was 27.5 to 51.2 ps. Every cell is a low-VT cell,
because the half-cycle path from ser16to8's half select into d8 does not close at the slow
corner with the regular-VT flops (doc/notes/flow-half-select-setup.md). d8 leaves by the east
edge with clk2, toward ser84, and carries an output delay of 33.1 ps against the falling edge of
clk2, ser84's capture setup at ss_hot (doc/notes/flow-d8-setup-source.md). The capture edge at
the port carries no clock tree, so the clk2 insertion delay comes out of the 250 ps.

The floorplan is set at 30 % utilisation and a placement density of 0.50, with one site of cell
padding and the pins at least four tracks apart, so that the detailed route finishes without a
stubborn-tiles pass (doc/notes/flow-route-time.md). The flow takes its thread count from the
process's CPU affinity: half of its cores, one at least and four at most, so that on a two-core
sign-off the router runs one thread. The flow bench first runs the flow up to the global route
and times that result at each corner with the global route's parasitics (flow/grt_timing.tcl),
printing grt_setup_slack_slow_ps and grt_setup_slack_fast_ps. A corner whose setup slack is
already below zero there fails without the detailed route: the bench prints that slack as the
corner's setup figure and no other flow figure, so every flow row fails. Otherwise it routes and
times the routed netlist with its parasitics at each corner in an OpenSTA session of its own,
which checks that clk1's source latency is its corners' range. The following table gives its
figures in the eight-core `.ci/run` on commit 70dcee2 (four router threads, route 393.7 CPU s
and 167.4 s), with 42.67 ps (slow) and 129.79 ps (fast) of setup slack after the global route,
with the logic's cal_active output and the new clk1 latency. The two-core `.ci/run` on 6a3f925
gave the same slacks (one router thread, 411 CPU s), and the one on 5187c47, before the
circuit repairs, 47.32, 37.58, 133.93 and 17.93 ps. The worst paths are the half select into upper[1] (setup, slow), d8[0] to its port (setup, fast)
and zcal's comparator synchroniser (hold, both corners). A standalone run on commit 4a6f6aa,
before the register changes of the logic bench work (`taskset -c 0,1 python3 bench/flow.py
--folder build/flowrun --work build/flowwork`), gave 46.21 and 42.34 ps at the slow corner and
132.64 and 21.10 ps at the fast one. Before clk1 had its latency, the sign-off run on commit
b7f3f13 (clean clone, cores 2 to 7) gave 34.81 and 22.37 ps and 128.74 and 18.11 ps.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Figure
   * - Detailed-route violations (0)
     - 0
   * - Setup slack, slow corner (0 ps or more)
     - 48.29 ps
   * - Hold slack, slow corner (0 ps or more)
     - 38.75 ps
   * - Setup slack, fast corner (0 ps or more)
     - 132.82 ps
   * - Hold slack, fast corner (0 ps or more)
     - 18.56 ps
   * - Derate (5 % or more)
     - 5.00 %

In the flow's run in build/run/flow before the CI run on a818e87, d8 arrived at most 152.4 ps
after the rising clk2 edge at the port (slow corner), against 216.9 ps required, and at least
70.9 ps (fast corner). On today's floorplan (a standalone flow run at four threads before
b7f3f13, doc/notes/flow-route-time.md) it arrived at most 151.67 ps and at least 70.55 ps after
that edge. With clk1's latency and ser16to8's own reset (the run on 4a6f6aa above) it arrives at
most 155.91 ps (slow corner, d8[0]) and at least 71.01 ps (fast corner, d8[4]) after it.
doc/img/layout.png draws the routed block from the GDS of that run, by
`tools/plot_layout.py --gds build/flowwork/results/asap7/gert_logic/base/6_final.gds --run "..."`.

The lane ran with d8 at the two arrivals of the run on 4a6f6aa at tt and ss_hot, outside the
sign-off, on commit c1da88c (`python3 bench/lane.py lane --corner CORNER FOLDER --d8-launch PS`,
schematic). --d8-launch places each d8 edge after the bench's ideal ck2 rise. It was set to the
divider's delay to the 50 % point of ck2 in the lanes (46.6 ps at tt, 58.1 ps at ss_hot) plus
the arrival, less half of the 20 ps data edge. The following table gives those runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - d8 after the clk2 edge (ps)
     - --d8-launch (ps)
     - Bit errors of 254
     - Eye height (mVppd)
     - Eye width (UI)
   * - tt
     - 71.0
     - 107.6
     - 0
     - 124.76
     - 0.780
   * - tt
     - 155.9
     - 192.5
     - 0
     - 124.66
     - 0.780
   * - ss_hot
     - 71.0
     - 119.1
     - 0
     - 109.46
     - 0.768
   * - ss_hot
     - 155.9
     - 204.0
     - 0
     - 109.47
     - 0.764

The eye hardly moves with the arrival, because ser84 retimes d8 on its own clock, and the
latency moves with the launch.

10. Verification
================

The README's section 4 gives the CI runs and their verdicts. Every row above is judged by
`signoff run signoff/gert.toml`, and the four planted faults (tests/faults/) are rerun there on
patched copies. The following table gives what caught each in the `.ci/run` on commit bbdaa61,
with the same figures as on 70dcee2.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - fault_logic
     - a copy slip in zcal's end check
     - logic_failures, 7 failed checks
   * - fault_circuit_model
     - pad p's post legs fed the wrong stream
     - model_eye_slow, -10.39 mVppd at ss_hot
   * - fault_circuit
     - the rel0 and rel1 switches of one pre-driver swapped
     - release_order, least gap -0.06 ps at ff_cold and under 1 ps at every corner
   * - fault_layout
     - a core margin of 100 um for 1 um in the floorplan, with clk2 and d8 still pinned near
       the die's south-east corner
     - flow_setup_slow, -154.34 ps after the global route, where the bench stops

The release bench judges each pad single-ended since DR27, and under fault_circuit every corner's
least gap falls under the row's 1 ps; the averaged bench before gave its least gap as 0.13 ps at
ff_cold.
The layout fault is a slip in the floorplan (doc/notes/flow-fault-layout.md, which lists the
slips tried that the flow's repair closed or that stopped the flow with an error). Before it, the
fault mapped the logic to the regular-VT cells, a library choice read at synthesis. Two pins
placed on one spot were tried earlier still: the placer moved one pin a track aside, or global
routing stopped with an error, so the bench failed without a row to catch it
(doc/notes/flow-fault-pins.md). In the sign-off run on b7f3f13 fault_circuit_model was missed,
because the model's settled levels came from a copy of driver.sp's wiring; they now come from
driver.sp itself (doc/notes/measure-levels-op.md). The DR32 slip of the logic, driver codes that
follow the registers while the groups drive, is not a sign-off fault. `make logic_slip` runs
the logic bench on it on a copy, and four cases fail (doc/notes/logic-writes-while-driving.md).

11. Open Items
==============

signoff/pending lists every row and part that is not met or not built, with its reason and best
figure. The following table gives the open items at the time of the `.ci/run` on commit bbdaa61
(README, section 4, and doc/notes/ci-time.md).

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - ibal_own_share, the project's own row (0.8 or more)
     - missed at every corner after three recorded decodes, best 0.494, 0.179, 0.295, 0.597
       and 0.672 from tt to ff_cold (section 6, doc/notes/ibal-own-share.md); the sign-off
       ends SIGNOFF OPEN while it stands in signoff/pending
   * - release_gap_stretch (stretch)
     - gaps of 1.72 to 5.65 ps against 2 to 4 ps (section 6)
   * - Pad edge at ss_hot
     - 15.68 ps rising and 15.27 ps falling against the plan's 15 ps (section 6)
   * - Bounce at FFE code 0
     - 48.51 mVpp at ff_hot and 43.08 mVpp at ff_cold with the table, above the 40 mVpp that
       the row gives at code 8, which no row judges (section 6, doc/notes/bounce-ffe0.md)
   * - Supply shapes of the model
     - bench/supply.py still drives the driver from two inverters into 100 ohm, so the model
       reads 3.4 mVpp under the bounce bench at ff_hot and the ibal table was chosen on those
       shapes (section 6)
   * - ibal off
     - the bounce with ibal off rose when the balancer's copies gave way to its decode, on the
       earlier bounce deck; the cause was not run apart
   * - cal's operating points
     - cal's level, trip and search decks and cal_power_tb still go through gmin stepping,
       because the replica starts at zero; sa_comp's own decks converge without it
   * - zcal and an undecided comparison
     - zcal takes q unequal to qb as a decision, and sa_comp's SR latch holds its last state if
       the StrongARM never decides; the benches fail on it, the logic does not see it
   * - driver_tb
     - no longer settles the de-emphasis levels, whose operating points took minutes each
       after the paired release loads; the deemph bench gives them
