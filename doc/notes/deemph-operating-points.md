# deemph: operating points in place of slowed transients

The deemph bench took its levels from a transient with 200 ps bits at each FFE code, nine runs
of about 11 CPU s at a 2 ps step. The levels are DC levels, so the bench now solves each code's
four static states as operating points: a transition bit (main and post tap disagree) and a
steady bit (they agree), each with pad p high and with pad p low. Every state is one ngspice
run, started from the nodesets of rl.nodesets as in the rl bench, with `.option rshunt=1e9`.
Each run checks the pads against the rails and checks that pad p is above pad n exactly when the
data says so. The printed figures are unchanged, and `cpu_levels_s` is added.

## 1. Batching the states

Solving all 36 states in one deck was tried first. At tt the run was stopped after 9.5 CPU
minutes with no result. The four states of code 8 in one deck took 21.5 CPU s, against 0.6 to
0.8 s for each state alone and 2.6 s for two states. The Newton iteration count barely changed
(19 against 15), but ngspice's rusage showed the matrix load time rising from 0.47 s to 8.5 s and
the reorder time from 0.22 s to 4.0 s, which is about the square of the circuit size. One run a
state is therefore the cheapest form. The same four-state deck with KLU took 4.6 s, and one state
took 0.37 s of analysis against 0.78 s with the default solver. KLU was not adopted, because the
driver's operating point has failed under KLU where the default solver converged.

The nodesets cannot be thinned to save load time. At tt, code 8, transition bit with pad p
high, dropping the leg nodesets, keeping only the pads, or dropping all nodesets sent the
operating point into dynamic gmin stepping (782 to 854 iterations and 8.5 to 12.7 CPU s against
15 iterations and 0.6 s). The pad levels agreed within 0.1 uV in every case.

## 2. Agreement with the transient bench

Before the comparison the agreement was required to be within 0.01 dB on the de-emphasis of
every code and within 0.1 mV on every one of the 36 levels, at tt. The transient levels were
taken from the old bench's own output at the end of each 200 ps bit.

The table below gives the worst differences. The tt rows are the required comparison, and the
other corners reuse the runs of section 4 at no extra cost.

| Corner  | Worst level difference (mV) | Worst de-emphasis difference (dB) | Within the stated limits |
|---------|-----------------------------|-----------------------------------|--------------------------|
| tt      | 0.073                       | 0.0014                            | yes                      |
| ss_hot  | 0.111                       | 0.0034                            | no, level                |
| ss_cold | 0.083                       | 0.0028                            | yes                      |
| ff_hot  | 0.138                       | 0.0026                            | no, level                |
| ff_cold | 0.029                       | 0.0003                            | yes                      |

Every transition level of the transient lies below its operating point in magnitude, at both
polarities. The larger misses are all on transition bits. To find out which form is right, the
transient deck was run at ff_hot, code 0, with 1 ns bits (51.6 CPU s). The table below shows the
transition level closing in on the operating point.

| Time after the data edge | Transient, transition bit (mV) | Operating point (mV) |
|--------------------------|--------------------------------|----------------------|
| 195 ps                   | 369.372                        | 369.509              |
| 395 ps                   | 369.446                        | 369.509              |
| 995 ps                   | 369.487                        | 369.509              |

The old bench's drift check (0.1 mV over the last 20 ps of a bit) passed levels that were still
up to 0.14 mV short of settling. The operating point is the settled level, so the ss_hot and
ff_hot misses are errors of the old bench. The residual tail also gave the old bench's code 0
de-emphasis of -0.0003 to -0.002 dB. At DC the two states of code 0 are the same circuit, and the
figure is now zero within 3e-10 dB. The misses have no effect on a row, since the largest change
of a judged figure is 0.0034 dB.

## 3. Cost

At tt the bench now takes 23.9 CPU s, of which 1.4 s is the replica calibration and 22.5 s is
the 36 operating points (0.6 s each). No run fell back to gmin or source stepping at any corner.

## 4. Runs

All runs used `python3 bench/deemph.py --corner CORNER FOLDER`, one corner at a time, on the
schematic. The old bench ran from a copy of the committed script in a working folder. One
`signoff sim signoff/gert.toml deemph --corner tt` run reproduced the new tt figures in 24.7 CPU
s and met all three rows.

The results at every corner are given in the table below. CPU is the ngspice CPU that the bench
prints.

| Corner  | max_db before | max_db after | step_db before | step_db after | zero_db before | zero_db after | CPU s before | CPU s after |
|---------|---------------|--------------|----------------|---------------|----------------|---------------|--------------|-------------|
| tt      | 7.3756        | 7.3770       | 0.93504        | 0.93509       | -0.00112       | 0.00000       | 158.0        | 23.9        |
| ss_hot  | 7.5408        | 7.5442       | 0.96506        | 0.96544       | -0.00215       | 0.00000       | 166.2        | 22.0        |
| ss_cold | 7.5224        | 7.5252       | 0.96824        | 0.96829       | -0.00145       | 0.00000       | 160.5        | 29.0        |
| ff_hot  | 7.2829        | 7.2855       | 0.93171        | 0.93193       | -0.00175       | 0.00000       | 149.7        | 25.3        |
| ff_cold | 7.2389        | 7.2392       | 0.93618        | 0.93618       | -0.00026       | 0.00000       | 151.1        | 21.2        |

Over the five corners the bench went from 785.5 to 121.3 CPU s. The largest-step code, pcode,
ncode and release codes are the same before and after at every corner. The old runs shared the
machine with other jobs, which is why they took more than the 683 CPU s recorded earlier.

The wire-load corners and the crossed corners were not run.
