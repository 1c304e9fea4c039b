# flow: detailed route ran on one thread into a stubborn-tiles pass

In the last sign-off run the flow bench took 1,630 s (1,594 CPU s), and its detailed route took
1,253 s of that at about one core. Two things made it slow.

The first was the thread count. flow/run.sh took its count from `nproc`, and the sign-off gives
every bench OMP_NUM_THREADS=1, which GNU nproc honours, so every stage ran on one thread.
run.sh now counts the cores of the process affinity (four at most), so a plain run and a run
under the sign-off both get four threads on an eight-core machine and two under
`taskset -c 6,7`. The flow log begins with the count (`flow threads = N`).

The second was the route itself. With the old floorplan (40 % utilisation, placement density
0.60, abutted cells, pins placed two tracks apart) the detailed router left one M1 spacing
violation after its third pass and then went into a stubborn-tiles pass, which took 6.4 minutes
in the sign-off run. The floorplan now gives the router room:

| Setting                                   | Before | After |
|-------------------------------------------|--------|-------|
| CORE_UTILIZATION (%)                      | 40     | 30    |
| PLACE_DENSITY                             | 0.60   | 0.50  |
| Cell padding, global and detailed (sites) | 0      | 1     |
| Pin spacing of place_pins (tracks)        | 2      | 4     |
| Die (um)                                  | 29.0   | 33.2  |

clk2 and d8 keep their places in the pin file, 18 M4 tracks apart. The sign-off run's work area
was not kept, so the location of its violation is not known, and the four changes were made
together in one run, so which of them removed it was not separated.

## 1. Runs

Every run used its own copy of the tree and its own work area under build/flow (base, after4,
fault and two). Other work shared the eight cores, with a load average of 7 to 10, so the wall
times are long against the CPU times. The following table gives the passes of the detailed
router in the run with the old floorplan (four threads, stopped 83 s into the stubborn-tiles
pass) and in the run after the change (four threads).

| Pass            | Old: wall, CPU   | Old: violations | New: wall, CPU   | New: violations |
|-----------------|------------------|-----------------|------------------|-----------------|
| Pin access      | 0:59, 2:09       |                 | 0:24, 0:37       |                 |
| 0               | 2:44, 6:46       | 493 (18 on M1)  | 3:03, 6:42       | 374 (17 on M1)  |
| 1               | 3:51, 7:51       | 34 (2 on M1)    | 4:01, 6:57       | 43 (1 on M1)    |
| 2               | 1:44, 3:33       | 11 (1 on M1)    | 1:20, 1:53       | 16              |
| 3               | 0:11, 0:16       | 1 (M1 spacing)  | 0:20, 0:25       | 0               |
| 4               | 0:00, 0:00       | 1 (M1 spacing)  |                  |                 |
| 5, stubborn     | stopped          |                 |                  |                 |

The new route needs no stubborn-tiles pass and ends with no violation. Its first two passes
still take about 7 CPU minutes each, as before, so a pass takes about a minute of wall time
only with four idle cores.

The following table gives the bench runs (`python3 bench/flow.py --folder F --work W` on a copy
of the tree). The route figures are those of the route stage (the
flow's time line in 5_2_route.log, now printed as route_wall_s and route_cpu_s).

| Run                                  | Route wall (s) | Route CPU (s) | Bench wall (s) | Bench CPU (s) |
|--------------------------------------|----------------|---------------|----------------|---------------|
| Last sign-off, one thread            | 1,253          | about 1,253   | 1,630          | 1,594         |
| New floorplan, four threads          | 573.0          | 1,021.6       | 973.1          | 1,461.3       |
| New floorplan, `taskset -c 6,7`      | 589.5          | 1,055.7       | 932.1          | 1,434.3       |
| Layout fault, four threads           | 550.6          | 1,337.8       | 948.0          | 1,806.6       |

The run on two cores had OMP_NUM_THREADS=1 set, as under the sign-off, and its flow log gives
two threads. It gave the same figures and the same violation count after every pass as the run
on four threads. Its wall time is no longer than that run's because the four threads shared
cores that the other work loaded more at the time, so the four-thread gain on an idle machine
is not on record.

## 2. Figures

The following table gives the rows' figures of the new floorplan against the last sign-off.

| Figure                        | Last sign-off | New floorplan |
|-------------------------------|---------------|---------------|
| Route violations              | 0             | 0             |
| Setup slack, slow (ps)        | 16.86         | 34.81         |
| Hold slack, slow (ps)         | 16.33         | 22.37         |
| Setup slack, fast (ps)        | 105.26        | 128.74        |
| Hold slack, fast (ps)         | 18.94         | 18.11         |
| Derate (%)                    | 5.00          | 5.00          |

d8 arrives at most 151.67 ps after the rising clk2 edge at the port (slow corner, d8[4]) and at
least 70.55 ps after it (fast corner, d8[5]), against 152.4 ps and 70.9 ps before.

## 3. Layout fault

The layout fault was applied with `patch -p1` to a copy of the tree, and the bench on that copy
gave a setup slack of -26.52 ps at the slow corner (first_half to d8[7]), so flow_setup_slow
fails. The other figures were 0 violations, 21.55 ps hold slow, 117.60 ps setup and 22.36 ps
hold fast. Its route left one M3 spacing violation after the third pass and needed a
stubborn-tiles pass (2:11 wall, 6:02 CPU), so the room in the floorplan does not rule such a
pass out for every netlist.

The flow's own report after clock tree synthesis already showed a worst slack of -28.68 ps, at
227 s of stage wall time and 262 CPU s. The bench should not stop there. That figure comes
from placement parasitics in one session with both corners, while the row judges the routed
netlist with its extracted parasitics at each corner in its own session. The repair after
global routing can still close a path that misses after clock tree synthesis (the good
floorplan went from 21.31 ps to 34.81 ps), so a stop at that point could fail a design that
meets timing when routed. A bench that stops also reports an error instead of the figure, so
the fault check would no longer see the row fail on its own figure. The product bench is
unchanged in this respect.

## 4. Not run

The whole sign-off was not run, nor a flow on an idle machine, so no pass time without other
load is on record. The four floorplan changes were not tried one at a time.

## 5. Routing layers and global-route adjustment

Two stock settings were tried against the detailed route's cost. Trial a limited routing to
M2 to M5 (MAX_ROUTING_LAYER = M5, the platform's 0.25 adjustment kept). Trial b added the
stock layer adjustment of 0.5 in place of the platform's 0.25 (FASTROUTE_TCL emptied,
ROUTING_LAYER_ADJUSTMENT = 0.5). Each ran the bench on its own copy of the tree under
build/h_drt, pinned to one core, so the flow ran one thread. A copy of each with the layout
fault was started as well. A reference route of the committed floorplan was run on one thread
from the global route of the run on two cores (build/h_drt/base1, route stage only).

The following table gives the first two passes at one thread.

| Run                      | Pass 0 CPU | Violations after pass 0 | Pass 1 CPU at 70 % |
|--------------------------|------------|-------------------------|--------------------|
| Committed, reference     | 5:23       | 374                     | 3:59               |
| a, M2 to M5              | 5:32       | 499                     | 3:55               |
| b, M2 to M5, 0.5         | 5:26       | 465                     | 3:57               |
| a with the layout fault  | 5:33       | 448                     |                    |
| b with the layout fault  | 5:39       | 448                     |                    |

Neither setting made a pass cheaper, and both left a third more violations after pass 0.
The committed route puts no wire above M5, so the upper layers cost the router little. The fault
copy of b was ended early to free a core for the reference, and its process group held all four
trials, so every trial stopped in pass 1. No flow figures of the trials are on record, and
flow/config.mk is unchanged.

The reference pass 0 took 5:23 CPU on one thread against 6:54 on two and 6:42 on four (section
1), and pass 1 took 6:05 against 6:57. The router's threads thus cost about a fifth more CPU
than the work needs, while the passes take about half the wall time on two threads.

The reference route ended with no violation (374, 43, 16 and 0 after passes 0 to 3, as on two
threads). The following table compares its stage time with the run on two cores.

| Route of the committed floorplan | Wall (s) | CPU (s) | Peak memory (GB) |
|----------------------------------|----------|---------|------------------|
| One thread                       | 837      | 836.8   | 1.40             |
| Two threads, `taskset -c 6,7`    | 589.5    | 1,055.7 | 1.76             |

On a two-core sign-off, where the flow shares its cores with other benches, the route on one
thread would save about 220 CPU s a run. Where the flow has both cores to itself, two threads
save about 250 s of wall time. The thread count is set in flow/run.sh and was not changed here.

## 6. Half the cores, and no detailed route when setup is already lost

Two changes followed section 5, on commit 7e218c0.

flow/run.sh now gives the flow half of the cores of its affinity, one at least and four at most:
four on eight cores as before, one on a two-core sign-off, where section 5 found the route on one
thread about 220 CPU s cheaper than on two while the other benches keep both cores busy.

The planted layout fault (the logic mapped to the regular-VT cells) missed setup at the slow
corner by 26.52 ps on the routed netlist, and the flow bench detail-routed it for 1,327 to
1,744 CPU s before it could say so. The flow's own report after the global route already gave
-35.99 ps (5_global_route.rpt of the fault run on 14006cc), and the route then moved the slow
corner's slack by +9.5 ps in the fault and by +10.1 ps in the good design (24.71 ps after the
global route, 34.81 ps routed). The bench now runs the flow up to the global route, times that
result at each corner with the global route's parasitics (flow/grt_timing.tcl through the
flow's `run` target, printed as grt_setup_slack_slow_ps and grt_setup_slack_fast_ps), and goes
on to the detailed route only if both corners meet setup there. A corner below zero ends the
bench with that slack as the corner's setup figure and no other flow figure, so every flow row
fails. A design whose slack sits between about -10 ps and zero after the global route would be
failed although its route might have met setup; the bench fails it rather than route it.

Runs, each on its own work area:

| Run | Where | grt slow / fast (ps) | Routed figures | CPU s | Wall s |
|-----|-------|----------------------|----------------|-------|--------|
| Good design, `signoff sim signoff/gert.toml flow` (eight cores, four threads) | build/signoff/gert.sim.flow | 24.71 / 117.24 | 0 violations; setup 34.81 and hold 22.37 ps slow, 128.74 and 18.11 ps fast; derate 5 % (as on e20f6e0) | 1,157 | 586 |
| Layout fault on a patched copy of the tree, `taskset -c 6,7` (one thread) | build/h_fl | -35.99 / 113.49 | not routed; setup_slack_slow_ps = -35.99 | 271 | 274 |
