# CI: time of the sign-off run on eight and on two cores

The plan gives CI 30 minutes on 8 cores, and the design review 100 minutes on two, the machine
kind's standard size, where CI stops at 120. The CI run on commit 2dba466 (a fresh clone, alone
on an 8-core machine) took 53.4 minutes: about 85 s of setup and unit tests, 2766 s of the spec
check and 353 s of faults. This note records where the time goes and what was tried, round by
round. Both figures are met since the runs on 96d4839 (section 8).

## 1. Where the CPU time goes

The following table gives the CPU time of each bench in that run, summed over its corners (the
benches print cpu_s, the lane prints cpu_s_per_bit).

| Bench                 | Runs | CPU s  | Share |
|-----------------------|------|--------|-------|
| lane, ngspice         | 7    | 8,930  | 46 %  |
| lane, block measure   | 7    | 2,348  | 12 %  |
| bounce                | 2    | 3,022  | 15 %  |
| cal                   | 5    | 2,912  | 15 %  |
| deemph                | 5    | 721    | 4 %   |
| comp                  | 5    | 672    | 3 %   |
| release               | 5    | 609    | 3 %   |
| rl                    | 10   | 225    | 1 %   |
| model, logic          | 6    | about 100 | 1 % |

That is about 19,500 CPU s, so the spec check cannot end before 2,440 s on 8 cores however the
jobs are placed. 30 minutes with setup and faults leaves about 1,350 s for it, which would allow
about 10,800 CPU s. The lanes alone take 11,300 CPU s with their block measurements, and one
lane is a single ngspice run of 1,230 to 1,320 CPU s after a measurement of 320 to 345 CPU s, so
the critical path alone is about 1,600 s.

In that run signoff started the benches in the order in which the rows of the locked limits name
them (lane, cal, rl, deemph, release, bounce, model, logic, then the project's own rows). Bounce started
at 1,933 s and set the end at 2,766 s while four cores stood idle for its last 540 s. The bounce
bench now runs its five variants at once instead of two at a time.

## 2. The lane run

A 4 ns piece of the tt lane deck was run with `rusage all` (build/run/prof, schematic). The
flattened lane holds 1,954 BSIM-CMG instances and 9,548 equations. Device evaluation (matrix
load) took 88 % of the time, factoring and solving 6 %. Newton needed 3.7 iterations a time
point. The following table compares the options tried on that piece, each a single run.

| Change                          | CPU s | Time points | dm crossings against a 1 ps step |
|---------------------------------|-------|-------------|----------------------------------|
| as in the bench (2 ps largest)  | 230   | 2,419       | +0.16 to +0.22 ps, spread 0.13 ps |
| largest step 1 ps               | 393   | 4,402       | reference                        |
| largest step 2.5 ps             | 202   | 2,041       | +0.25 to +0.30 ps, spread 0.10 ps |
| largest step 3 ps               | 195   | 1,794       | +0.35 to +0.47 ps, spread 0.23 ps |
| largest step 5 ps or 10 ps      | none  |             | time step too small at 1.22 ns   |
| abstol 1e-10 or 1e-9            | 227 to 234 | 2,419  | identical                        |
| vntol 1e-5, trtol 10, chgtol 1e-13 | 230 to 236 | 2,416 to 2,419 | within 0.001 ps      |
| method gear                     | 236   | 2,425       | +0.35 ps against 2 ps            |

The tolerances do not move the run, because the step is held by the largest step and the edges.
A 3 ps step saves 15 % of a lane and moves the crossings by twice what the 2 ps step does, so
the bench keeps 2 ps. No setting halves the lane.

## 3. What would meet it

The spec check fits 30 minutes only with about 45 % less CPU time and a lane under about 15
minutes. The lanes' device count is the design's (driver sides 960 instances, balancer and its
copies 330, 8:4 stage 208, 4:1 stage 242), and every lane run is one that the locked limits name
(five corners and two at wire_scale 2). The choices left are a cheaper lane netlist, fewer lane
runs in CI, or a CI time above the plan's figure; each needs a decision outside this note.

## 4. The run on a818e87

The CI run on commit a818e87 (fresh clone, alone on the machine until its fault check, then with
three lanes of the datasheet beside it) added the flow bench and its planted fault, and had the
slot-resistor leg. The following table gives its CPU time a bench, summed over the corners.

| Bench                 | Runs | CPU s  |
|-----------------------|------|--------|
| lane, ngspice         | 7    | 8,220  |
| lane, block measure   | 7    | 2,252  |
| bounce                | 2    | 2,209  |
| cal                   | 5    | 2,129  |
| flow                  | 1    | 1,594  |
| deemph                | 5    | 596    |
| release               | 5    | 524    |
| comp                  | 5    | 513    |
| rl                    | 10   | 175    |

Without the flow the benches took about 16,600 CPU s against 19,500 before: the cal bench's
driver decks now solve their operating points directly, and bounce ran its variants at once and
ended at 2,351 s instead of 2,766 s. The flow bench starts after the logic bench, at 1,748 s,
because its rows come last in the locked limits, and it took 1,630 s, so it set the end of the
spec check at 3,378 s. Its detailed route took 1,253 s of that, at about one core (cpu time
equal to elapsed time in the router's log), while the other stages took under 4 minutes
together. The fault check then reruns the flow for fault_layout and took 1,480 s, so the whole
run took 4,932 s (82.2 minutes).

## 5. Benches that own their results, and a two-core machine

The memo that let the lane and model benches share a block measurement and a model build is
gone (DR25), so each of the ten lane and model runs measures and builds for itself. The work
then took every lever of the review (DR33, DR35) that did not weaken a row. The following table
gives each bench's CPU time before and after, summed over the corners that its rows name. Before
is the CI run on 25b8b69 where known, or the helper runs stated; after is the sign-off run on
commit b7f3f13 on cores 2 to 7 of a clean clone, with the two-core run beside it (section 6).
The benches print their CPU time: cpu_s for the ngspice and Icarus runs of a block bench, and
bench_cpu_s for the whole lane, model and logic bench with its Verilator build.

| Bench   | Runs | CPU s before | CPU s after | What changed |
|---------|------|--------------|-------------|--------------|
| lane    | 5    | about 9,255 for 7 runs, 2 of them at wire_scale 2 | 7,394 | measurement without the supply shapes (90 to 120 s against 372); settled supply start and a shorter tail, 331 UI against 350; wire_scale 2 lanes to `make wire2x`; own Verilator build (about 70 s) |
| model   | 5    | shared with the lane | 1,078 | own measurement and build |
| flow    | 1    | 1,889 on one thread | 1,424 | threads from the affinity, a floorplan that leaves the router no stubborn pass (route 1,013 CPU s, 472 s wall) |
| cal     | 5    | 2,531 | 1,669 | codes from each seed's replica sweep and comparator trip, decided by zcal in Icarus; one to three closed-loop seeds a corner |
| bounce  | 2    | 3,059 | 703 | the row's run only; the other cases to `make bounce_variants` |
| release | 5    | 524 | 585 | unchanged |
| comp    | 5    | 721 | 405 | window search on the same grid, early decision reads |
| rl      | 10   | 175 | 248 | unchanged |
| deemph  | 5    | 683 | 121 | operating points instead of slowed-clock transients |
| logic   | 1    | not printed | 54 | unchanged |
| faults  | 9    | about 2,400 | 2,177 | flow 1,336, release 477, model 295, logic 69 |

The spec check took 2,325 s and the fault check 575 s, and the whole `.ci/run` 2,978 s
(49.6 minutes) and 16,109 CPU s on six cores, with the two-core run using the other two. Its
fault check missed fault_circuit_model: the model's settled levels had moved to the de-emphasis
bench's deck, which copies driver.sp's wiring instead of using it, so the planted slip in
driver.sp never reached the model (doc/notes/measure-levels-op.md). The levels now come from
driver.sp itself, and the fault gave -12.26 mVppd at ss_hot on a patched copy. The same run
showed the KLU impedance sweep settling 55 uV off at ff_cold (doc/notes/measure-impedance-klu.md),
and KLU was taken out again.

The lanes cost 3.71 to 3.94 CPU s a simulated UI in that run, with eight cores busy. They are
7,394 of the 13,681 CPU s of the spec check, and one lane with its measurement and build is
1,415 to 1,520 CPU s, the critical path of the spec check on any number of cores.

## 6. The runs on b7f3f13 and e20f6e0

Three `.ci/run`s ran on fresh clones with an empty HOME, pinned with taskset. The two-core run
used cores 0 and 1 from start to end. Beside it, one after the other, the run on b7f3f13 and the
run on e20f6e0 used cores 2 to 7, so every core of the machine was busy for most of the
two-core run. After them a run of the final commit 14006cc (docs, plots and pending rows after
e20f6e0) used all eight cores alone: 38.9 minutes.

| Commit  | Cores   | Verdict | Wall | CPU s | Spec check | Fault check |
|---------|---------|---------|------|-------|------------|-------------|
| 14006cc | 0 to 7  | CI_EXIT=0, `SIGNOFF PASS gert` | 2,332 s | 15,216 | 1,511 s | 744 s |
| b7f3f13 | 0, 1    | `SIGNOFF FAIL gert`, fault_circuit_model not caught, CI_EXIT=2 | 126.0 min (7,558 s) | 14,891 | 6,338 s | 1,113 s |
| b7f3f13 | 2 to 7  | SIGNOFF FAIL, fault_circuit_model missed | 2,978 s | 16,109 | 2,325 s | 575 s |
| e20f6e0 | 2 to 7  | SIGNOFF PASS, CI_EXIT=0 | 2,837 s | 15,506 | 2,070 s | 713 s |

The following table gives each bench's CPU time in the run on e20f6e0, from the figures that the
benches print.

| Bench   | Runs | CPU s | Per run |
|---------|------|-------|---------|
| lane    | 5    | 5,916 | 1,095 to 1,268 (2.81 to 3.28 CPU s a simulated UI) |
| cal     | 5    | 1,857 | 322 to 414 |
| flow    | 1    | 1,173 | route 795 CPU s, 355 s wall |
| model   | 5    | 908   | 135 to 229 |
| bounce  | 2    | 811   | 403 and 408 |
| release | 5    | 645   | 121 to 134 |
| comp    | 5    | 464   | 89 to 99 |
| rl      | 10   | 259   | 23 to 28 |
| deemph  | 5    | 125   | 22 to 29 |
| logic   | 1    | 46    | |
| faults  | 9    | 3,111 | flow 1,744, model 706, release 599, logic 62 |

The lane's CPU a UI moves with the machine's load: 2.81 to 3.28 in this run, 3.71 to 3.94 in
the run on b7f3f13 beside the same two-core run. A lane with its measurement and build is the
longest single run, 1,095 to 1,520 CPU s.

## 7. What would close the two figures

Two cores. The sign-off needs about 15,000 to 15,500 CPU s and keeps both cores busy: the
run on b7f3f13 under taskset -c 0,1 took 126.0 minutes (14,891 CPU s), with the spec check at
6,338 s. 100 minutes leaves about 5,900 s for `signoff run` after
setup and the unit tests, about 11,700 CPU s on two cores: some 3,200 to 3,800 CPU s less. The lanes
hold 5,900 to 7,400 of it. Halving the lane's CPU a UI saves about 2,900 to 3,400 and is a
design change: the lane's device evaluation is 88 % of its time and its largest step is held at
2 ps (section 2; a 2.5 ps step moved the tt eye by 1.009 mV against a 1 mV tolerance set
beforehand, doc/notes/lane-step-trial.md), so only fewer device instances in the lane deck
would do it, for example the balancer's three-stage pre-driver copies that DR29 already asks to
replace. The route on one thread instead of two saves about 440 CPU s over the flow and its
fault (doc/notes/flow-route-time.md, section 5). The rest, about 500 CPU s, would have to come
from the calibration bench's closed-loop seeds (about 30 CPU s each, one to three a corner) or
the release bench's 1 ps step.

Eight cores. The spec check's CPU, 12,200 s on e20f6e0, spread over eight cores is about
1,525 s, more than one lane (1,100 to 1,270 s), and the fault check is held by the flow's rerun
(about 700 s of wall time). With about 60 s of setup and tests that is about 38 minutes. 30
minutes needs the spec check under about 1,050 s, so about 8,400 CPU s and a lane under
1,000 s, and a fault check under about 650 s. The halved lane above brings the spec check to
about 9,300 CPU s, or about 1,160 s on eight cores, so a fault check aimed at a run shorter
than the whole flow would be needed as well.

The eight-core figure has now been missed in four recorded rounds of work (sections 1 to 3 on
2dba466, section 4 on a818e87, the review's run on 25b8b69, and sections 5 and 6). The two-core
figure is missed in its first round.

## 8. The runs on 96d4839: both figures met

Two levers followed section 7, both in the flow bench (doc/notes/flow-route-time.md, section
6): the flow takes half the cores of its affinity, so the router runs one thread on a two-core
sign-off, and the bench times the global route at both corners and detail-routes only when
setup is met there, so the planted layout fault ends after the global route.

A `.ci/run` of 96d4839 on a fresh clone with an empty HOME ran under `taskset -c 0,1` from
13:26:30 to 14:51:38 UTC with the rest of the machine idle: `SIGNOFF PASS gert`, exit 0,
85.1 minutes (5,107 s) and 10,044 CPU s (9,855 user, 189 system). Setup and the unit tests took
about 90 s, the spec check 4,519 s and the fault check 498 s, and all four planted faults were
caught. Every lane and model figure of the README's results table came out as on e20f6e0. The
following table gives each bench's CPU time in that run, from the figures that the benches
print (bench_cpu_s for the lane, model and logic benches, cpu_s for the others).

| Bench   | Runs | CPU s | Per run |
|---------|------|-------|---------|
| lane    | 5    | 4,916 | 838 to 1,099 (2.22 to 2.92 CPU s a simulated UI) |
| cal     | 5    | 1,204 | 203 to 264 |
| flow    | 1    | 761   | route 511 CPU s and 514 s wall on one thread |
| model   | 5    | 648   | 111 to 156 |
| bounce  | 2    | 519   | 252 and 267 |
| release | 5    | 392   | 64 to 88 |
| comp    | 5    | 260   | 46 to 64 |
| rl      | 10   | 117   | 10 to 13 |
| deemph  | 5    | 82    | 13 to 18 |
| logic   | 1    | 34    | |
| faults  | 9    | 923   | model 399 (2 runs), release 343 (5 runs), flow 150 (not routed), logic 31 |

The benches printed 8,932 CPU s in the spec check, against about 12,200 on e20f6e0, which ran
on cores 2 to 7 beside the two-core run. The flow's one thread accounts for about 410 CPU s of
that (761 against 1,173), and its early stop for about 1,600 in the fault check (150 against
1,744). The rest is the machine's load: a lane costs less
CPU a simulated UI when the other cores are idle. The same lanes of 7e218c0, under the same
taskset with five lanes of `make wire2x` on cores 2 to 6 beside them, spent 3.65 to 4.03 CPU s
a simulated UI, and 1,400 to 1,563 CPU s each for tt, ss_hot, ss_cold and ff_hot, against 838
to 1,078 here. That run was stopped after 75 minutes to run this one alone, and its folder did
not survive a restart of the machine; its figures above were read from it before. The run on b7f3f13
(126.0 minutes, section 6) also had the other six cores busy.

The two-core figure is met: 85.1 minutes against 100, with CI stopping at 120. The margin is
about 15 minutes, some 1,800 CPU s on two cores. In the run of 7e218c0 with five lanes beside
it, the four lanes above cost about 2,100 CPU s more than here, some 18 minutes on two cores, so
a two-core CI host that shares its caches and memory with busy neighbours could pass 100
minutes, though not 120 on that account alone. The longest single run is a lane with its
measurement and build, 838 to 1,099 CPU s, and the lanes take 55 % of the benches' CPU.

Right after it, a `.ci/run` of the same commit on a fresh clone with an empty HOME used all eight
cores alone, from 14:55:42 to 15:20:50 UTC: `SIGNOFF PASS gert`, exit 0, 25.1 minutes (1,508 s)
and 10,719 CPU s (10,503 user, 216 system). Setup and the unit tests took about 63 s, the spec
check 1,204 s and the fault check 240 s. The benches printed 9,450 CPU s in the spec check: lanes
5,321 (1,036 to 1,089 each, 2.70 to 2.81 CPU s a simulated UI), cal 1,212, flow 828 (four
threads, route 538 CPU s and 228 s wall), model 747, bounce 562, release 330, comp 204, rl 112,
deemph 87 and logic 47. The fault check's runs printed 1,083 CPU s: model 453 (2 runs), release
395 (5 runs), flow 200 (not routed) and logic 34. The spec check ended about one lane after the
lanes started, so a lane with its measurement and build (about 1,140 s of wall time here) is
what holds the eight-core figure, with the fault check's model reruns (about 240 s) after it.

Both figures are met: 85.1 minutes on two cores against the design review's 100, and 25.1 on
eight against the plan's 30, each on one clean-clone run alone on the machine. The eight-core
margin is about 5 minutes. A lane is about 19 of the 25 minutes, so a bench that adds a run as
long as a lane after the lanes adds its whole length to the eight-core figure, and a repair that
lengthens the lane lengthens it too.

Two more eight-core `.ci/run`s, each on a fresh clone with an empty HOME and alone on the
machine, checked the commits that followed: e578a18 (docs and signoff/pending only) took 23.5
minutes (1,412 s) and 9,926 CPU s, with the spec check at 1,117 s and the fault check at 248 s;
d7479d4 (one slack-line parser in the flow bench for both timing logs) took 24.2 minutes
(1,454 s) and 10,209 CPU s, with 1,149 s and 246 s. Both ended `SIGNOFF PASS gert` with exit 0
and every fault caught by the same row with the same figure as on 96d4839. Neither was run on
two cores; their benches are those of 96d4839 but for that parser.

## 9. The two-core run on 5187c47

The repairs of DR30 to DR32 and DR34 (clk1's latency in the flow, the estimate's whole jitter
tail, the logic bench's new cases, the floorplan fault) and the model's stated comparator offset
added work to the model bench: at tt it measures the supply shapes again and compares them and
the block figures with model/params_tt.txt, and at every corner it runs the calibration alone
at +3 and -3 mV and folds the whole jitter tail.

A `.ci/run` of 5187c47 on a fresh clone with an empty HOME ran under `taskset -c 0,1` from
18:46:54 to 20:09:29 UTC with the rest of the machine idle but for four plot runs on one core
near its end: `SIGNOFF PASS gert`, exit 0,
82.6 minutes (4,955 s) and 9,807 CPU s (9,627 user, 181 system). The spec check took 4,353 s
and the fault check 525 s, and all four planted faults were caught. The following table gives
each bench's CPU time in that run, from the figures that the benches print.

| Bench   | Runs | CPU s | Per run |
|---------|------|-------|---------|
| lane    | 5    | 4,679 | 884 to 969 (2.67 to 2.93 CPU s a simulated UI) |
| cal     | 5    | 1,141 | 191 to 277 |
| model   | 5    | 769   | 112 to 142, and 253 at tt with the supply shapes and the check |
| flow    | 1    | 655   | route 449 CPU s and 451 s wall on one thread |
| bounce  | 2    | 526   | 251 and 275 |
| release | 5    | 394   | 74 to 85 |
| comp    | 5    | 227   | 42 to 50 |
| rl      | 10   | 131   | 12 to 16 |
| deemph  | 5    | 82    | 15 to 19 |
| logic   | 1    | 32    | |
| faults  | 9    | 995   | model 441 (2 runs), release 364 (5 runs), flow 156 (not routed), logic 34 |

The benches printed 8,636 CPU s in the spec check against 8,932 on 96d4839. The model bench
grew by 121 CPU s, most of it the tt run (253 against 111 to 156 before). The lanes and the flow
cost less than on 96d4839 with the same decks and the same route; the host's speed moves such
figures by some percent from one run to the next. The two-core figure is met with about
17 minutes to spare against 100.

6a38ba3 then read the locked table's corner names in one place (bench/corner.py) and took a
redundant recount out of tools/make_params_tt.py. A `.ci/run` of it on a fresh clone with an
empty HOME used all eight cores alone, from 20:14:34 to 20:37:56 UTC: `SIGNOFF PASS gert`,
exit 0, 23.4 minutes (1,402 s) and 9,971 CPU s (9,770 user, 201 system), the spec check 1,133 s
and the fault check 213 s. Every row's figure came out as in the two-core run on 5187c47, and
each fault was caught by the same row with the same figure. The benches printed lanes 4,842
(927 to 997 each), cal 1,164, flow 767 (four threads), model 736, bounce 493, release 363, comp
241, rl 135, deemph 75 and logic 35 CPU s in the spec check, and 939 in the fault check.

The standalone runs made while the repairs were built ran ngspice through /usr/local/bin/ngspice
with FARM_NGSPICE=1 set, which selects an optimised build of ngspice 45; CI's environment does
not set it and runs the stock build. A lane at ss_hot cost 273 CPU s that way against 931 in
this run, with the same figures to the digits printed, so CPU times of those runs in the other
notes are not CI's.

## 10. The Circuit Repairs (DR26 to DR29)

The repairs of DR26 to DR29 added the ibal bench (the balance units' own-bit share, five runs),
the project's own rows slot_spread, cal_fail_count and ibal_own_share, and changed the cost of
several benches: the clock phases carry 178 more gate fins, the pre-driver's paired release
loads make every driver operating point work harder (their nodesets hold it), and the
balancer's decode replaced its copies.

A `.ci/run` of 6a3f925 on a fresh clone with an empty HOME ran under `taskset -c 0,1` from
02:14 to 03:34 UTC, with two lanes and four driver decks of the datasheet's runs on cores 2 to 7
for its first 12 minutes: `SIGNOFF FAIL gert`, exit 2, 80.0 minutes (4,798 s). The spec check
took 4,213 s and the fault check 515 s, and all four planted faults were caught. The cal bench
stopped at ss_cold: the closed loop of seed 1543 found no operating point, because the replica
and sa_comp sat powered down there (the bridge gives cal_active as 0 until the logic's first
output). 70dcee2 starts that operating point at cal_active's reset level, and the cal bench then
ran at all five corners with no failed seed (build/run/integ/cal2, outside the sign-off). The
following table gives each bench's CPU time in the run on 6a3f925, from the figures that the
benches print.

| Bench   | Runs | CPU s | Per run |
|---------|------|-------|---------|
| lane    | 5    | 4,097 | 790 to 835 (2.07 to 2.21 CPU s a simulated UI of the lane itself) |
| cal     | 4    | 1,039 | 214 to 314, ss_cold stopped |
| model   | 5    | 742   | 93 to 138, and 264 at tt with the supply shapes and the check |
| flow    | 1    | 585   | route 411 CPU s and 412 s wall on one thread |
| bounce  | 2    | 420   | 191 and 229 |
| release | 5    | 414   | 80 to 85 |
| comp    | 5    | 299   | 50 to 68 |
| ibal    | 5    | 245   | 44 to 55 |
| rl      | 10   | 180   | 16 to 21 |
| deemph  | 5    | 91    | 16 to 20 |
| logic   | 1    | 33    | |

The benches printed 8,145 CPU s in the spec check (cal at ss_cold not counted, about 250 more)
against 8,636 on 5187c47. The lanes cost less a run than on 5187c47 (884 to 969), although their
decks grew, which is within the host's variation of some percent between runs; the ibal bench is
new. On two cores the run took 80.0 minutes against 82.6 on 5187c47, so the two-core figure
keeps about 20 minutes to spare against 100.

A `.ci/run` of 70dcee2 on a fresh clone with an empty HOME then used all eight cores alone, from
03:35 to 03:59 UTC: `SIGNOFF OPEN gert`, exit 0, 24.1 minutes (1,443 s), the spec check 1,131 s
and the fault check 261 s. Every row passed but the project's own row ibal_own_share, which
stands in signoff/pending, and all four planted faults were caught by the same rows with the
same figures as on 6a3f925. Every row's figure that both runs printed came out the same. The
benches printed 8,834 CPU s in the spec check: lanes 4,407 (857 to 912 each), cal 1,496 (256 to
359), model 737, flow 621 (four threads), bounce 425, release 385, comp 266, ibal 208, rl 158,
deemph 97 and logic 34. The eight-core figure is held by a lane with its measurement and build,
as before, and stays under 30 minutes against 23.4 on 6a38ba3.

The total CPU time of the process tree was not measured in these two runs, so their CPU figures
are the benches' printed sums.

## 11. Run History

The README's sign-off section gives the latest clean-clone runs on two and on eight cores. The
following table keeps the earlier `.ci/run`s, each on a fresh clone with an empty HOME. The CPU
s column is the sum that the benches print on 6a3f925 and 70dcee2, and the process tree's total
before them.
The runs on 6a3f925 and 70dcee2 came after the circuit repairs, those on 5187c47 and 6a38ba3
before them, the two on 96d4839 before those, and the runs on b7f3f13, e20f6e0 and 14006cc ran
two at a time on one machine or before the flow's last changes.

| Run | Commit | Cores | Verdict | Wall | CPU s | Spec check | Fault check |
|-----|--------|-------|---------|------|-------|------------|-------------|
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

## 12. The Runs on 9746ed8 and 70711a0

Both commits change documents only against the last landed sign-off. Three `.ci/run`s ran on
fresh clones with an empty HOME, alone on the machine. The one on 9746ed8 ran on all eight cores
in a clone beside the working copy; its report folder was removed before its CPU figures were
read, so it gives times only. The two on 70711a0 ran in scratch folders under /tmp, first under
`taskset -c 0,1` and then on all eight cores. There the sign-off's lock section printed not
applicable, because the locked table's source does not sit beside a scratch folder; it passed
(2 of 2) in the run on 9746ed8. Every run ended `SIGNOFF OPEN gert` with exit 0: 38 of 39 spec
items passed, the open one ibal_own_share (signoff/pending), and all four planted faults were
caught. The lanes of both runs on 70711a0 printed 0 errors and the eye heights of the datasheet's
section 4 (124.89, 107.14, 112.90, 127.90 and 130.09 mVppd).

| Run | Commit | Cores | Wall | Spec check | Fault check | CPU s printed |
|-----|--------|-------|------|------------|-------------|---------------|
| `.ci/run` | 70711a0 | 0 and 1 | 71.7 min (4,299 s) | 3,854 s | 394 s | 7,669 |
| `.ci/run` | 70711a0 | 0 to 7 | 21.8 min (1,310 s) | 1,055 s | 220 s | 7,841 |
| `.ci/run` | 9746ed8 | 0 to 7 | 22.7 min (1,363 s) | 1,094 s | 214 s | not read |

The following table gives each bench's CPU time in the two runs on 70711a0, from the figures
that the benches print (cpu_s, or bench_cpu_s for lane, model and logic).

| Bench   | Runs | Two cores: CPU s, per run | Eight cores: CPU s, per run |
|---------|------|---------------------------|-----------------------------|
| lane    | 5    | 3,209; 609 to 674 (1.84 to 2.04 a simulated UI of 331) | 3,294; 622 to 681 (1.88 to 2.06) |
| cal     | 5    | 1,856; 337 to 415 | 1,943; 348 to 439 |
| bounce  | 2    | 657; 309 and 348 | 635; 312 and 322 |
| model   | 5    | 591; 90 to 113, and 193 at tt | 546; 88 to 170 at tt |
| flow    | 1    | 467, route 326 on one thread | 511, route 340 |
| release | 5    | 278; 53 to 58 | 305; 59 to 64 |
| comp    | 5    | 197; 37 to 43 | 187; 37 to 39 |
| ibal    | 5    | 163; 31 to 35 | 174; 32 to 39 |
| rl      | 10   | 140; 12 to 15 | 136; 12 to 15 |
| deemph  | 5    | 86; 16 to 18 | 86; 16 to 18 |
| logic   | 1    | 25 | 26 |

On two cores the run took 71.7 minutes, under the design review's 100 and CI's 120, against
80.0 on 6a3f925 and 82.6 on 5187c47; on eight it took 21.8 minutes, held by a lane with its
measurement and build. The benches printed 7,669 and 7,841 CPU s, against 8,834 on 70dcee2.
The cal and bounce benches cost more than there (cal 256 to 359 CPU s a run, bounce 425 for
both), because the calibration's wider decision guard sends more seeds through the closed loop
and the bounce deck carries the lane's data path (design review, section 5). The lanes cost
less, 609 to 681 CPU s a run against 857 to 912; the cause of that difference was not run
apart. The total CPU time of the process tree was not measured.
