==================================
GERT Design Review of the Plan
==================================

1. Findings
===========

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan. Each finding below is a failing case that they worked through by hand, the fix now in the
plan, and the test or run that must show the fix. "Covered" names a test or run that exists and
passes in this project today. "Pending" means the covering run is not built yet, and the item
stands in signoff/pending.

The following table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 8

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR1
     - serious
     - A replica balanced at vdd/2 across the leg is stronger than a leg that drops vdd/4, so
       ff_cold calibrates to 39 to 45 ohm. A PD step that shares the reference node never
       balances and ends near 64 ohm.
     - PU replica of eight legs over a 3x reference compared with 3 vdd/4. PD replica on a node
       of its own. z_ohm taken large-signal at the DC output level.
     - cal bench at every corner, 16 seeds; replica bench at vdd/4 and vdd/2 drops
     - covered: the cal bench (bench/cal.py) calibrates 16 seeds at every corner with zcal
       deciding on each seed's transistor replica sweep and sa_comp trip point, checks one or
       more seeds a corner in the closed loop (zcal in d_cosim against the transistor replica
       and sa_comp), and prints the large-signal z_ohm of both sides, PU and PD, with
       z_small_ohm beside it (README, section 2)
   * - DR2
     - serious
     - A 1 % step is a fraction of a fin, BSIM-CMG accepts fractional nfin silently, and
       rounded segments make the code non-monotonic.
     - Whole fins, trim units added in a fixed order, 7 bits a side, a deck check on nfin.
     - nfin check in the unit tests; replica code sweep at every corner
     - covered: nfin check (tests/test_fins.py), and the cal bench's sweep of every code at
       every corner in the CI run on a818e87: monotonic, at least 12 codes inside the range,
       largest step 1.008 to 1.020 mean steps (code_step). Each trim slot now has its own
       resistor to the pad; with one shared leg resistor the step reached 3.10
       (doc/notes/cal-code-steps.md)
   * - DR3
     - serious
     - One pre-driver a group cannot feed main and post data at once, so de-emphasis stays
       at 0 dB.
     - tapsel ahead of the pre-drivers; one pre-driver for the main legs and one for each FFE
       leg, all under the group's release code.
     - deemph bench codes 0 to 8; release bench on both taps
     - covered: bench/deemph.py at every corner and bench/release.py on the main and the post
       tap (README, section 2)
   * - DR4
     - serious
     - Ideal graded capacitors carry cap_scale, so the release spread reaches 13.9 ps at ss.
     - Graded loads of switched MOS gate capacitance.
     - release bench at all five corners
     - covered: bench/release.py prints spread_ps and min_gap_ps at every corner. With the
       first loads (14 and 28 fins) ss_hot spread 12.59 to 13.06 ps; the loads are now 12 and
       23 fins
   * - DR5
     - serious
     - ser84 changes all four streams on one ck2 edge while mux41 retimed stream i on phase i,
       so corner spread moves a capture edge out of the one free gap at ss.
     - A common retiming rank on one 4 GHz phase mid-window, then the per-phase rank.
     - ser84 and mux41 bench at all corners; lane at ss_hot and ss_cold
     - lane at ss_hot and ss_cold in CI. Stream 0 now skips rank 1 and is taken on ph0
       directly, because rank 1 to rank 2 on it left too little time at ss_hot with wire loads
       doubled
   * - DR6
     - serious
     - A 300-bit run leaves fewer than 254 settled bits after latency, flight and supply
       settling.
     - 254 compared bits after the measured latency and two tank time constants.
     - lane at tt printing bits and latency_ui
     - covered (lane at tt). The lane now starts the package inductor and vddd at the
       pattern's current and compares from 24 UI after the first launch
       (doc/notes/lane-settled-start.md)
   * - DR7
     - serious
     - ibal sized from the DC current alone makes bounce 2.8 to 3 times worse, and keyed on the
       transition alone still leaves about 38.6 mVpp at ff.
     - ibal keyed on the transition now and one bit earlier, timed through its own tapsel and
       pre-driver copies, with a table per FFE code from the model.
     - bounce bench at ff_hot and ff_cold with the chosen code and with ibal off
     - covered: bench/bounce.py at ff_hot and ff_cold prints the bounce with the model's
       table in the sign-off, and `make bounce_variants` prints it with ibal off and with all
       groups at once at every corner (datasheet, section 6)
   * - DR8
     - minor
     - The eye budget at a 6 dB code leaves 6 to 42 mV at ss.
     - Budget at code 8 with an edge of 15 ps or less at ss.
     - model eye against code at ss; lane at ss
     - covered: the model bench prints the eye at every FFE code and picks code 8 at both ss
       corners; the lane meets the eye rows there
   * - DR9
     - minor
     - At 55 ohm, 8 dB of return loss allows 328 fF, leaving 8 fF of margin.
     - 60 fF of driver and wire capacitance at the pad.
     - rl bench at ss_hot and ss_cold, also with wire_scale 2
     - covered: bench/rl.py at every corner, and with wire_scale 2 (README, section 2)
   * - DR10
     - minor
     - Quoted FFE weights did not follow the formula, and two FFE legs a group cannot give equal
       groups.
     - Weights 1.740 down to 0.777 units, main legs sized so every group totals 8 units.
     - deemph steps at every code
     - covered: bench/deemph.py prints every step at the corner's trim codes. The steps are
       0.75 to 0.97 dB and code 8 reaches 6.2 to 7.6 dB, short of the plan's 1.0 dB and 8 dB,
       because the post legs near saturation on a steady bit (doc/notes/deemph-post-weight.md)
   * - DR11
     - serious
     - A 5-bit search flagged good end codes and passed stuck comparators; the PD reached
       55.7 ohm at ff_cold.
     - 7-bit search with opposite ties, an end check, an eight-leg replica, offset under
       1.0 mV sigma.
     - logic-bench cases; cal bench at ff_cold, 16 seeds
     - logic-bench cases covered (inside the last step, beyond the range, stuck, alternating,
       undecided); cal bench at every corner, 16 seeds, no seed flagged. sa_comp's offset
       sigma is 0.64 to 0.70 mV over 32 seeds (bench/comp.py)
   * - DR12
     - minor
     - rstb on div2 stops clk1 during a sequencer reset and word halves can swap.
     - rstb from power-on only, asynchronous RTL reset released two clk1 cycles after the
       dividers run.
     - Icarus reset test in both divider phases
     - covered: Icarus reset test (bench/logic_reset.py, in the logic bench) in both divider
       phases, no unknown output, word order right
   * - DR13
     - minor
     - Leaving idle steps vddd by 3.7 mA, about 45 mVpp of ringing at ff.
     - Groups leave idle one at a time; the bounce window starts after the enable.
     - bounce bench with the enable transient
     - covered: the pre-driver's first stage is an AOI21 that parks each group; the bounce
       bench gives 8.7 to 9.1 mVpp over the exit one group at a time and 15.7 to 15.8 mVpp with
       every group at once at ff_hot and ff_cold (CI run on a818e87), and `make
       bounce_variants` gives 6.6 to 9.1 and 8.7 to 15.8 mVpp at every corner (datasheet,
       section 6). In a probe at ff_cold with an earlier sizing of the stage, idle drew about
       the mission current, so no 3.7 mA step
   * - DR14
     - serious
     - The model's eye and the lane's eye came from different bits, noise and routines, and the
       FIR left out the pads.
     - The model runs the lane's bits with noise and jitter off and the same eye routine; the
       FIR is taken through the driver, both pads and the far-end load.
     - eye routine test on known waveforms; model_error_pct at tt and ss
     - covered: the lane runs the model on its own bits through bench/eye.py and prints
       model_error_pct at every corner

2. Second Review
================

A second reading of the plan and the specification found the cases below, again by hand. Each
was then checked here by the shortest run that could show it, where the blocks exist. None of the
parts that these cases touch is complete yet, so each rule is also written into the pending row
of its part.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 18 8

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR15
     - serious
     - The PD replica under three PU copies in series has no working bias. The lowest copy's
       PMOS sees only vdd/2 of gate drive, so the node stays far from vdd/4 and the PD search
       runs out of range.
     - PU replica joined to the PD replica through an on-die 400 ohm resistor, its midpoint
       compared with vdd/2. Comparator offset rebudgeted at vdd/800 per 1 %.
     - bench/review_replica_bias.sp at tt and ss_hot: the stack reaches 147 mV against 175 mV at
       tt and carries 0.55 mA of 0.875 mA; the 400 ohm split balances at ncode 24 (tt) and 88
       (ss_hot). Replica bench at every corner; cal bench at every corner.
     - covered: spice/replica.sp balances at every corner, and the cal bench meets 45 to
       55 ohm on every seed
   * - DR16
     - serious
     - With 0.2 mV rms of comparator noise, re-reading the final code and the next one fails to
       flip on about one search in six, so cal_fail is raised on good parts.
     - End check three codes below and three above the final code, clamped to 0 and 127.
     - logic-bench case with a noisy comparator in comp_rn (not run: zcal and the model are not
       built)
     - covered: logic-bench case with 0.2 mV rms of comparator noise over 16 seeds, no flag
   * - DR17
     - serious
     - An ibal table chosen per corner cannot be selected on a real part. An uncalibrated ibal
       current rises about 30 % at ff while the calibrated driver's rises 5 %, so bounce reaches
       about 45 mVpp with the typical table.
     - ibal built from leg units trimmed by pcode and ncode, with one table at all corners in
       the model and the bounce bench.
     - bench/ibal_tb.sp at tt, ss_hot and ff_cold: pattern 00 at code 4 draws 1.80, 1.33 and
       2.41 mA, so the untrimmed sink moves by -26 % and +34 % over corners. Bounce bench at ff
       with the typical table to follow.
     - covered: ibal is built from units of the driver's own leg (a resistor in every trim
       slot), trimmed by pcode and ncode, whose conductance against the driver's stays within
       0.5 % over the corners at the balance codes (doc/notes/ibal-tracking.md), with one
       table at every corner in the bounce bench
   * - DR18
     - serious
     - No run checks the routed RTL's d8 timing into ser84. At the slow corner data can arrive
       after ser84's setup time while the flow, with a usual output delay, reports positive
       slack.
     - An output constraint on d8 of 250 ps less ser84's setup from the clk2 port with the
       propagated tree; the lane drives d8 at the flow's earliest and latest arrival.
     - flow slack on d8; lane at both arrival times
     - covered: the SDC holds d8 to 250 ps less ser84's setup at ss_hot (33.1 ps)
       from the clk2 port, and the flow bench times it with the propagated tree at both
       corners (flow rows met in the CI run on a818e87). The lane at the flow's earliest and
       latest d8 arrival (70.9 and 152.4 ps) at tt and ss_hot is error-free with an unchanged
       eye, run outside the sign-off (datasheet, section 9)
   * - DR19
     - serious
     - Return loss checked at FFE code 0 misses the de-emphasised state, in which the legs move
       towards saturation and the driver reaches about 62 ohm at ss_cold.
     - rl at FFE codes 0 and 8, on transition and steady levels of both polarities, worst
       printed.
     - bench/review_rl_state.sp at tt and ss_cold: on a steady bit at code 8 the single-ended
       impedance at 10 MHz rises from 52.5 to 60.5 ohm (ss_cold), but the return loss implied at
       8 GHz is still 9.0 dB because the pad dominates there. rl bench at codes 0 and 8.
     - covered: bench/rl.py at codes 0 and 8, transition and steady, both polarities; the
       worst state is code 8 on a steady bit at 8 GHz at every corner

3. Review of the First Lane
===========================

The first lane was rerun at tt, ss_hot and ff_cold with the mux, driver and supply nets saved,
and their crossings were taken against the UI grid over the compared bits. The clocks and the
retiming flops were clean. The following table lists the faults found and where each stands.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 8

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR20
     - serious
     - qmux's node x, driven by 3-high clocked stacks, took 22 ps (tt) to 34 ps (ss_hot) to
       swing and never settled inside a UI. Pattern jitter at dm was 13.6 ps pp at tt and
       22.3 ps at ss_hot, the cause of the two errors at ss_hot.
     - Window pulses decoded once (spice/qwin.sp) and shared by the three muxes; each input
       reaches its selection node through an inverter and a transmission gate on its window.
     - mux41_tb at every corner and at ss_hot with wire loads doubled (0.5 to 0.7 ps pp, from
       6.9 to 44.8 ps with the old mux); lane prints dm_jitter_pp_ps at every corner
     - covered: 2.52 to 4.07 ps pp in the lane at every corner, 4.11 ps at ss_hot with wire
       loads doubled (CI run on a818e87)
   * - DR21
     - serious
     - dm and dmb came from unlike paths and switched 3 ps apart at tt and 5 to 6 ps at ss_hot.
     - Two selection nodes and buffer chains, identical device for device.
     - mux41_tb (0.8 to 1.0 ps); lane prints dm_skew_ps at every corner
     - covered: 0.10 to 0.65 ps in the lane at every corner and 0.45 to 0.48 ps with wire
       loads doubled (CI run on a818e87), after the output PMOS went from 13 to 15 fins
       (doc/notes/mux41-lane-skew.md)
   * - DR22
     - serious
     - At ss_hot the FFE leg gates landed up to 7.8 ps from the main gate and rose 30 to 32 %
       slower than they fell; the pad edge was 17.4 ps.
     - Balance load on the first-stage node of the small chains; more P than N fins in the
       middle and last stages.
     - driver_tb at tt, ss_hot and ss_cold: at most 1.1 ps (1.5 ps at ss_cold) within a group,
       rise within 11 % of fall, pad edge 14.4 ps at ss_hot. Since the paired release loads of
       DR27, driver_tb on 11e9724 gives at most 0.93, 1.24, 1.68, 1.15 and 0.86 ps within a
       group (tt, ss_hot, ss_cold, ff_hot, ff_cold) and a pad edge of 15.68 / 15.27 ps at ss_hot
     - covered, with the figures of 11e9724 above the first ones
   * - DR23
     - serious
     - At ff_cold and FFE code 8 vddd moved 44.4 mVpp with the first-cut ibal, and 44.0 mVpp
       with all groups released at once; the bounce is the tank driven by the pattern current.
     - ibal carries the bounce row; the bounce bench prints it with ibal off and with all
       groups released at once.
     - bounce bench at ff_hot and ff_cold
     - covered: the bounce bench gave 45.8 mVpp at ff_cold with the first-cut ibal and its
       codes, close to the first lane's 44.4, and 20.7 with that ibal off, so the first-cut
       balancer made most of the bounce. With the trimmed balancer the CI run on a818e87 gave
       17.52 and 17.33 mVpp at ff_hot and ff_cold (22.90 and 26.18 with ibal off, 19.30 and
       21.39 with all groups released at once; datasheet, section 6). The cases that no row
       judges are now `make bounce_variants`, which gave the same figures at every corner
   * - DR24
     - minor
     - A closed eye stopped the lane's latency search, so no error count was printed.
     - The lane takes the best-matching latency and prints errors, latency_match and the
       negative eye; a garbled or missing waveform still fails.
     - tests/test_eye.py closed-eye case (exact error count and negative height)
     - covered

4. Review of the Built Slice
============================

The slice as landed on commit 25b8b69, with every locked row met, was reviewed by reading its
netlists, benches, logic, model and flow and by short runs on copies, and its CPU budget was
reviewed again by arithmetic on two CI runs. The following table lists the findings. DR25,
DR33, DR35 and DR36 are the work on the sign-off's cost and its shared results. DR30 to DR32
and DR34 are the logic, flow and model repairs, covered by the runs named below. DR26 to DR29 and
the release case of DR37 are the circuit repairs, covered by the runs named below except the
own-bit share row of DR29, which stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 8

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR25
     - serious
     - The lane and model benches shared one block measurement and one Verilator build through
       build/memo, and the unit tests filled the same store, so the model rows at a corner
       rested on another bench's run, keyed without the release codes or the build flags.
     - bench/memo.py and build/memo removed. The lane and model benches each measure the
       blocks (measure.log and params.txt) and build the model in their own run folder, and
       the unit tests build in temporary folders. The supply shapes, which only the model's
       tank uses, moved to bench/supply.py, and the lane and model benches no longer measure
       them.
     - `.ci/run` on e20f6e0 and both `.ci/run` runs on 96d4839: every lane and model run folder
       holds its own measure/ (measure.log, params.txt) and model/ build, and no build/memo
       is made; tests/test_model.py builds in temporary folders
     - covered
   * - DR26
     - serious
     - No row judges cal_fail_count, code_margin leaves failed seeds out, the default codes
       lie inside the impedance row at tt, and cal_fail stays set after a good recalibration.
     - The project's own row cal_fail_count (0 at every corner); a failed seed counts -1 in
       rep_code_margin, so code_margin fails; default codes 52/46, the replica's balance codes
       at tt (50.12 and 50.13 ohm there); a good search clears cal_fail and the failure fields
       (doc/notes/cal-fail-unjudged.md).
     - cal bench at tt, ss_hot and ff_cold on 672da46: cal_fail_count 0, code margin 46, 16
       and 12 codes; tests/test_cal.py with a failed seed among good ones; logic-bench case
       failed_then_good_calibration, which fails on the old seq.sv
     - covered
   * - DR27
     - serious
     - The release loads delay x1's fall more than its rise, and the bench averages the two
       pads (padp - padn).
     - Each NMOS release load to vss paired with a PMOS load to vddd on the complement of its
       bit, 6 + 6 and 13 + 13 gate fins; the release bench judges each pad and direction
       single-ended (doc/notes/predrv-release-single-ended.md).
     - release bench at every corner on 2d42981, single-ended: spread 6.89 to 11.46 ps, least
       gap 1.72 ps, P to N offset move 0.31 to 1.00 ps (5.31 to 6.43 ps before); the old loads
       judged the same way fail the spread at ss_hot and ss_cold and the order at the fast
       corners; fault_circuit caught at ff_cold (-0.06 ps)
     - covered
   * - DR28
     - serious
     - clkrx's outputs carry 44, 34, 34 and 58 gate fins, a fixed error between the
       quarter-rate slots.
     - clkrx trims every phase and complement to ph3's load with dummy clock inverters and
       gate loads (tools/gateload.py counts them, tests/test_fins.py holds them equal);
       clocks_tb loads clkrx with the real mux41 and ser84 and the logic's routed clock
       loads, and a variant runs on the lane's clock edges; the lane prints slot_spread_ps,
       held by the project's own row slot_spread (1.0 ps); gert_tx takes clk2 as a port
       (doc/notes/clocks-phase-loads.md).
     - lane at every corner on 556fea5 (integration runs outside the sign-off): slot spread
       0.36 to 0.53 ps (1.36 at tt and 1.95 at ss_hot before), dm jitter 1.71 to 2.10 ps pp
       (2.52 to 4.02 before), dm skew 0.87 to 1.27 ps, 0 errors; clocks_tb with the real
       loads: quadrature error 0.20 to 0.25 ps (2.05 to 2.72 before)
     - covered
   * - DR29
     - serious
     - ibal's current lands about a bit late.
     - ibal decodes the mux outputs directly (dual-rail inputs, AOI22 transitions, NAND2 and
       inverter enables) in place of the tapsel and pre-driver copies, so its units switch
       with the legs; the table chosen again on the model (doc/notes/ibal-own-share.md).
     - ibal bench (supply.py --shares) at every corner: least own-bit share 0.18 (ss_hot) to
       0.67 (ff_cold), from -0.15 to 0.34 before; bounce at every corner by make
       bounce_variants
     - open: the project's own row ibal_own_share (0.8) is missed after three recorded
       attempts and stands in signoff/pending with its best figures
   * - DR30
     - serious
     - flow_setup_slow is met only because the SDC ignores clk1's latency against clk2.
     - clk1's latency in the SDC from the clocks bench at every corner (flow/clk1_latency.tcl,
       written by tools/clk1_latency.py), the whole range in the flow and each OpenSTA
       session its own corners' range, checked in its report; ser16to8's flops released by a
       clk2 synchroniser of their own, and first_half off the reset.
     - flow bench on 4a6f6aa (`python3 bench/flow.py`, one router thread): 46.21 and 42.34 ps
       setup and hold slack at the slow corner, 132.64 and 21.10 ps at the fast one, no route
       violations; lane at the new d8 arrivals at tt and ss_hot error-free (c1da88c)
     - covered
   * - DR31
     - serious
     - budget.py folds the jitter with a Gaussian cut at 4 sigma.
     - The whole Gaussian, folded on a grid of 16 points a sigma with both tails kept, a
       stated 5 ps pp dual-Dirac term (the dm_jitter row's limit), and known-answer tests on a
       rectangular eye.
     - tests/test_budget.py; model bench on ff00b6e at every corner (model): -61.34 at ss_hot
       and -64.01 at ss_cold, against -178.87 and -189.48 with the cut
     - covered
   * - DR32
     - serious
     - Two checks of the logic bench cannot fail.
     - writes_while_driving: FFE, IBAL, RELEASE, the override codes and cal_start written in
       mission, none of the five code buses moving until every group is idle, all five taken
       at once, a recalibration with every group idle and the return to mission;
       codes_steady_while_driving over all five buses; the FFE pick checked against eyes that
       the bench measures at every code with the logic cut off.
     - logic bench on 617af8d: 21 cases pass; the slip (tests/cases/dr32_codes_follow_registers.patch,
       `make logic_slip`) fails four of them on a copy, and a sweep that keeps the smallest eye
       fails ffe_sweep_picks_largest_eye; tests/test_rtl.py applies the slip in CI
     - covered
   * - DR33
     - serious
     - CI took 89.5 minutes and 24,575 CPU s on eight cores and would not end within CI's 120
       minutes on two. The flow ran on one thread, bounce variants that no row judges took
       about 2,450 CPU s, and each lane simulated 96 UI that were not compared.
     - Flow threads from the affinity (four at most) and a floorplan that gives the router
       room; bounce variants to `make bounce_variants` and the lane at doubled wire loads to
       `make wire2x`, both recorded in the datasheet; the lane from a settled supply with a
       shorter settling and tail (331 UI against 350); each bench measures only what it
       uses; de-emphasis levels and the model's levels as operating points; cheaper
       comparator and calibration benches; the router on half the cores of the affinity, and
       no detailed route when setup already fails after the global route.
     - `.ci/run` on clean clones of 96d4839, each alone on the machine: under taskset -c 0,1
       and on eight cores (README, section 4; doc/notes/ci-time.md, section 8)
     - covered: 85.1 minutes (5,107 s) and 10,044 CPU s on two cores; 25.1 minutes
       (1,508 s) and 10,719 CPU s on eight; after the repairs of DR30 to DR32 and DR34,
       82.6 minutes (4,955 s) and 9,807 CPU s on two cores (`.ci/run` on 5187c47)
   * - DR34
     - minor
     - fault_layout is a library choice read at synthesis, not a slip in the layout.
     - fault_layout is a floorplan slip: a core margin of 100 um for 1 um in flow/config.mk,
       which leaves the core in the middle of a 231 um die while clk2 and d8 stay pinned on
       its east edge (doc/notes/flow-fault-layout.md, with the slips tried that did not fail).
     - flow bench under the patch on a copy of 419a41e: setup slack -153.43 ps (slow) and
       -51.65 ps (fast) after the global route, on the d8 outputs, so flow_setup_slow fails
       without the detailed route (151 CPU s)
     - covered
   * - DR35
     - serious
     - With the first levers alone the sign-off still needed about 150 minutes on two cores.
     - Every lever of DR33, with cheaper calibration, operating points for settled levels and
       the supply shapes in a deck of their own.
     - `.ci/run` under taskset -c 0,1 on b7f3f13, then on 96d4839
     - covered: 85.1 minutes on two cores against 100 (96d4839, alone on the machine), after
       126.0 minutes on b7f3f13 with the machine's other cores busy
   * - DR36
     - serious
     - The flow's rows came last, so the flow started 35 minutes into the run and set its
       end; one lane and a fault round leave little of 30 minutes on eight cores.
     - The locked rows come longest first, and signoff/gert.toml orders its benches, own rows
       and faults the same way (lanes, flow, model, calibration, bounce; the flow's fault
       first).
     - `.ci/run` on e20f6e0, cores 2 to 7, and on 96d4839, eight cores: the flow started
       with the lanes and ended before them
     - covered: 25.1 minutes on eight cores (`.ci/run` on 96d4839, doc/notes/ci-time.md,
       section 8), after 38.9 on 14006cc
   * - DR37
     - minor
     - Repairs add runs that no row judges (release spread with every group at once, bounce
       at every corner).
     - Both to make targets of unjudged variants, recorded in the datasheet.
     - `make bounce_variants` and `make release_variants` at every corner (datasheet,
       section 6); every group at once on PRBS7 edges spreads the groups by 7.50 (ff_cold) to
       12.01 ps (ss_hot) on 2d42981
     - covered

The lesser points of the same review that concern the circuits were repaired with DR26 to DR29.
predrv's stack nodes n1 and p1 carry their wire load. gert_tx takes clk2 as a port, and the lane
loads it and clk1 with the logic's routed clock tree (one BUFx8 input and its wire on clk2, two
on clk1). The replica and sa_comp are powered down by the logic's cal_active output outside
calibration, and draw 0.03 to 0.86 uW there against 1.23 to 1.82 mW while calibrating
(bench/cal_power_tb.sp at every corner, datasheet, section 8); the closed loop of the cal bench
starts its operating point at cal_active's reset level, after the two-core `.ci/run` on 6a3f925
stopped there at ss_cold. clkrx was checked on the lane's clock edges with a clocks_tb variant
and kept its sizes. The eight-core `.ci/run` on 70dcee2 ended `SIGNOFF OPEN` with exit 0: every
row passed but ibal_own_share, and all four faults were caught, fault_circuit on the
single-ended release bench at every corner.


5. Review of the Repairs to the Sign-off, Logic, Flow and Model
===============================================================

The repairs to the sign-off, logic, flow and model of section 4 were reviewed by reading the
changed benches, logic, flow and model, by short runs on copies at one corner, and by the lane
waveforms of a clean-clone `.ci/run` on commit cf97ff6. No serious fault was found. The
following table lists the two findings and their repairs. Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 8

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR38
     - moderate
     - At ff_hot, FFE code 8, the bounce bench printed 17.52 mVpp while the lane of the same
       run moved vddd by 20.53 mVpp over its compared bits. The bench's 100 ohm load and its
       two-inverter data drive stood in for the channel, far end and mux41, and the datasheet
       credited the release order with 1.8 to 4.1 mVpp from that bench.
     - The bounce deck carries the lane's data path: clkrx on the lane's clock edges, mux41 on
       four PRBS7 streams, the driver and ibal, both pads into the channel and the far end,
       with the package unchanged. The lane prints vddd_pp_mv over its compared bits, judged by
       the own row lane_vddd_pp (40 mVpp or less at every corner). `make
       lane_release_variants` runs the lane at the fast corners with every group released at
       once.
     - Lanes and bounce bench at every corner on 9616890 and 1a1377f
       (doc/notes/bounce-lane-drive.md): lane 15.80, 16.55, 13.32, 23.54 and 19.79 mVpp
       (tt, ss_hot, ss_cold, ff_hot, ff_cold), bench at the lane's codes within 0.15 mVpp of
       it; lane at ff_hot and ff_cold with every group at once 1.91 and 0.53 mVpp lower, eye
       2.8 and 1.5 mV taller
     - covered; the release order's credit on PRBS7 withdrawn (datasheet, section 6)
   * - DR39
     - minor
     - cal (the deck behind cal.z_ohm), release, deemph and rl wired the two drv_side halves
       from their own copies of driver.sp, so a slip in driver.sp alone moved none of their
       rows.
     - cal, deemph and rl instantiate driver from spice/driver.sp. The release bench reads
       driver.sp and gives each group's data pins nets of their own, keeping every other net
       as driver.sp wires it, because driver.sp ties a side's four groups to one data port.
     - The four benches at tt and ss_hot before and after, every printed figure equal
       (doc/notes/driver-wiring-benches.md); on a copy with the code nets of pad n's side
       crossed (ncode and pcodeb swapped), cal.z_ohm 41.68 ohm, code_monotonic and code_step fail, and
       the release, deemph and rl figures move (doc/notes/driver-wiring-slip.md)
     - covered

The lesser points of the same review were repaired as follows. lane.bits counts the bits that
the eye routine decided, not the bench's request (doc/notes/lane-bits-count.md). The
calibration's decision guard is 0.22 mV, the sum of the comparator's history and the replica's
drift over 16 closed loops at ss_cold (0.078 and 0.135 mV), because both act on the same
decision. A decision inside it can move a code by one step, so more seeds now run the closed
loop (12 to 16 of 16 a corner), and the codes and impedances came out equal to the per-seed
form's at every corner (doc/notes/cal-decision-guard.md). The datasheet's lane and model tables
come from one sign-off run.

The comparator's open finds were closed on the same branch of work. Every decision that a bench
reads (comp's search, cal's trip runs and the closed loop) now checks sa_comp's StrongARM outputs
sp and sn with q and qb, because the SR latch holds its last state when the StrongARM never
decides, and an undecided comparison fails the run in either direction (unit tests on recorded
logs in tests/cases). comp's sources are the replica's switch and ladder tap in place of a
5 kohm resistor, which moved no row. sa_comp's operating points needed gmin stepping from a start
at zero, with or without the Miller dummies, so the cause was not the dummies' nodes; nodesets at
the precharge levels now give comp's decks an operating point without it
(doc/notes/sa_comp-operating-point.md). cal's decks still step, because the replica starts at
zero (signoff/pending, cal_decks_gmin), and zcal itself cannot see an undecided comparison
(signoff/pending, zcal_undecided).

6. Conditions of the Datasheet's Figures
========================================

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 8

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR40
     - minor
     - Impedance read as holding after a temperature move, release gaps as holding into the
       channel, and the PRBS modes as running under Icarus 13.
     - The datasheet and README state each condition.
     - documents only
     - stated
