# clkrx: unequal phase loads (DR28)

clkrx rebuilds each 4 GHz phase with an input inverter and two equal output inverters, one for
ph_k and one for the complement of the phase two steps on. The eight outputs were sized alike,
but in gert_tx they did not carry alike loads. ph3 clocks mux41's common rank (three dff_ret) and
s3, and the other phases one flop or none, while div2 hangs on ph0 and phb0. tools/gateload.py
flattens gert_tx and counts the gate fins on each net. The following table gives the counts.

| Net  | Before trim (n + p fins) | Loads                              | After trim |
|------|--------------------------|------------------------------------|------------|
| ph0  | 22 + 22 = 44             | s0, qwin, div2 ck                  | 28 + 30    |
| ph1  | 16 + 18 = 34             | s1, qwin                           | 28 + 30    |
| ph2  | 16 + 18 = 34             | s2, qwin                           | 28 + 30    |
| ph3  | 28 + 30 = 58             | r1, r2, r3, s3, qwin               | 28 + 30    |
| phb0 | 16 + 22 = 38             | qwin, div2 ckb                     | 28 + 30    |
| phb1 | 12 + 14 = 26             | qwin                               | 28 + 30    |
| phb2 | 12 + 14 = 26             | qwin                               | 28 + 30    |
| phb3 | 12 + 14 = 26             | qwin                               | 28 + 30    |

ph3 therefore rose late and phb3 fell early. Window 3 of qwin opens on ph3 rising and phb3
falling, and windows 2 and 0 close on them, so dm's crossings carried a fixed error per
quarter-rate slot. clocks_tb loaded every phase with the same 6 fF and could not show it.

## 1. Fix

Every lighter output is trimmed up to ph3's 28 nmos and 30 pmos gate fins inside clkrx. A flop's
clock pin is an inverter (whose output swings against the gate) and two stacked clock devices
(which see no such swing). The trim copies that split: a dummy inverter for the missing flop
inverters, loaded as a flop's ckb is, and gate capacitors for the rest. div2's clock devices
count against the capacitor share on ph0 and phb0.

```
 ckin_k --[5p/4n]-- x_k --+--[7p/6n]-- ph_k -------+--> mux41, div2 (k = 0)
                          |                        +--[dummy inverter]--[ckb load]
                          |                        +--[gate capacitors, held node]
                          +--[7p/6n]-- phb_(k+2) --+--> mux41, div2 (phb0)
                                                   +--[dummy inverter]--[ckb load]
                                                   +--[gate capacitors, held node]
```

The capacitors need a node of their own. With drain, source and body on one rail the operating
point is singular, and with a floating drain it failed at ss_hot in clocks_tb. Each phase's
capacitors of one polarity share a node that an always-on 2-fin device holds at the rail. The
trim adds 178 gate fins on the phases and 68 devices. The output inverters stay at 7/6 fins:
ph3 already drove 58 fins, and the lane's clock edges hold quadrature and complement skew on
them (section 3).

## 2. The clocks bench with real loads

bench/clocks_tb.sp now loads clkrx with mux41 and ser84 (words alternating, so every flop and
mux switches), div2 with ser84 and the logic's clock inputs, and clk1 with the logic's clk1 input.
clk1b carries its wire alone, as in gert_tx. The logic's loads are in bench/logic_clocks.sp
(section 4), which the lane deck also includes. bench/clocks_lane_tb.sp runs the same deck on the
lane's 15 ps (0 to 100 %) clock edges. The deck needs `.option rshunt=1e9` for the held nodes of
the dynamic flops, as mux41_tb does. The bench prints phase0_ps to phase3_ps as well: each
phase's rising edge against the mean of the four, with its UI offset taken out.

The following table gives the figures of `bench/run_deck.sh bench/clocks_tb.sp CORNER
build/run/clocks_new/CORNER` (commit 33a2a4b) and of the same deck with the clkrx of cf97ff6 in a
copy of the tree (build/run/clocks_old), schematic. skewb is phb falling minus ph rising.

| Corner  | clkrx  | Quadrature error, worst (ps) | phase0..3 (ps)             | skewb0..3 (ps)             | Duty (%)      |
|---------|--------|------------------------------|----------------------------|----------------------------|---------------|
| tt      | before | 2.05                         | +0.00 -0.53 -0.77 +1.29    | -0.47 -0.85 -0.56 -2.58    | 49.68 - 49.76 |
| ss_hot  | before | 2.72                         | +0.01 -0.73 -1.00 +1.71    | -0.61 -1.10 -0.77 -3.44    | 49.65 - 49.70 |
| ss_cold | before | 2.39                         | +0.02 -0.62 -0.89 +1.49    | -0.59 -1.02 -0.69 -3.04    | 49.64 - 49.69 |
| tt      | after  | 0.21                         | -0.05 +0.14 -0.01 -0.07    | +0.19 -0.00 +0.15 +0.20    | 49.71 - 49.78 |
| ss_hot  | after  | 0.23                         | -0.06 +0.16 +0.00 -0.10    | +0.13 -0.10 +0.05 +0.14    | 49.65 - 49.69 |
| ss_cold | after  | 0.20                         | -0.05 +0.14 -0.02 -0.07    | +0.14 -0.08 +0.09 +0.12    | 49.66 - 49.69 |
| ff_hot  | after  | 0.25                         | -0.07 +0.16 +0.00 -0.09    | +0.07 -0.12 +0.04 +0.12    | 49.68 - 49.72 |
| ff_cold | after  | 0.20                         | -0.05 +0.13 -0.01 -0.07    | +0.32 +0.14 +0.28 +0.33    | 49.77 - 49.80 |

With the old clkrx the deck found no operating point at ff_hot and ff_cold (gmin and source
stepping failed in mux41's qmux), so those two corners have no figures before the fix. ph0's
20 to 80 % rise went from 6.5 to 8.4 ps at tt and ckin0 to ph0 from 19.3 to 20.4 ps.

## 3. The lane's clock edges

clkrx's input p/n ratio was set on 20 ps (20 to 80 %) edges, and the lane drives 15 ps (0 to
100 %) through 100 ohm. `bench/run_deck.sh bench/clocks_lane_tb.sp CORNER
build/run/clocks_lane_new/CORNER` (commit 33a2a4b, schematic) gives a worst quadrature error of
0.18 to 0.23 ps, complement skew within -0.17 and +0.34 ps and duty 49.63 to 49.76 % over the five
corners, so no size was changed for the faster edges. Before the fix the same edges gave 1.67 to
2.71 ps of quadrature error and phb3 2.30 to 3.24 ps ahead of ph3 (build/run/clocks_lane_old, no
operating point at ff_hot).

## 4. clk2 as a port

gert_tx now takes clk2 (div2's ck2 output, ser84's clock) as a port, and the lane loads clk2 and
clk1 with the logic's clock inputs as routed. They come from `taskset -c 2,3 python3
bench/flow.py --folder build/run/flow` on commit a8d35a0 (route violations 0, setup slack
47.32 ps slow and 133.93 ps fast, 500 CPU s). In 6_final.v clk2 drives one BUFx8_ASAP7_75t_L
(clkbuf_0_clk2) and clk1 two (clkbuf_0_clk1, clkbuf_regs_0_clk1). The following table gives the
loads, the pin capacitance from the LVT TT Liberty and the wire from the D_NET totals of
6_final.spef.

| Net  | Root pins     | Pin load (fF) | Wire (fF) | Total (fF) |
|------|---------------|---------------|-----------|------------|
| clk2 | 1 x BUFx8 A   | 0.884         | 0.712     | 1.596      |
| clk1 | 2 x BUFx8 A   | 1.767         | 4.036     | 5.803      |

The wire scales with wire_scale. The pin load is 0.823 fF a pin at SS and 0.976 at FF, within
10 % of the value used. clk1 had a fixed 5 fF before.

The clocks bench with real loads moves clk1's delay behind ck2, so flow/clk1_latency.tcl was
regenerated by `python3 tools/clk1_latency.py` on commit b8b4b89 (build/run/clk1_latency). The
following table gives the values, schematic.

| Corner  | Before (ps) | Now (ps) |
|---------|-------------|----------|
| tt      | 36.543      | 33.365   |
| ss_hot  | 51.171      | 46.798   |
| ss_cold | 48.138      | 42.736   |
| ff_hot  | 29.576      | 28.006   |
| ff_cold | 27.502      | 25.536   |

Most of the drop comes from clk1b, which the old bench balanced with 5 fF and gert_tx leaves
unloaded. `python3 bench/flow.py --no-run --folder build/run/flow_retime` timed the routed
netlist of the run above again with the new values: setup 47.32 ps and hold 37.58 ps slow,
setup 133.93 ps and hold 17.93 ps fast, the same as before. The flow itself was not run again
with the new range in its SDC.

## 5. Lane

The lane prints slot_spread_ps: each crossing of dm against the UI grid is given to the slot of
its grid point, counted in UI from ckin0's first rise modulo 4, and the spread is the largest
slot mean less the least (bench/crossings.py, slot_means and slot_spread). The project's row
slot_spread holds it to 1.0 ps at every corner. The slot means are printed as dm_slot0_ps to
dm_slot3_ps.

The following table gives the lane's figures before (`python3 bench/lane.py lane --corner C
build/run/lane_base/C` on a copy of cf97ff6, slot figures computed afterwards from its far.txt
with the same routine) and after (`python3 bench/lane.py lane --corner C build/run/lane/C` on a
copy of 33a2a4b), schematic.

| Corner  | Run    | Slot means (ps)            | slot_spread (ps) | dm jitter (ps pp) | dm skew (ps) | Errors | Eye (mVppd) | CPU s |
|---------|--------|----------------------------|------------------|-------------------|--------------|--------|-------------|-------|
| tt      | before | +0.67 +0.54 -0.67 -0.69    | 1.36             | 3.03              | 0.29         | 0      | 124.66      | 674   |
| ss_hot  | before | +1.00 +0.70 -0.94 -0.95    | 1.95             | 4.02              | 0.44         | 0      | 109.46      | 654   |
| tt      | after  | +0.03 -0.24 +0.04 +0.20    | 0.44             | 1.74              | 1.03         | 0      | 126.89      | 791   |
| ss_hot  | after  | -0.01 -0.28 +0.10 +0.23    | 0.52             | 2.03              | 1.01         | 0      | 111.13      | 753   |
| ss_cold | after  | -0.01 -0.28 +0.09 +0.23    | 0.50             | 1.75              | 0.86         | 0      | 115.09      | 666   |
| ff_hot  | after  | +0.04 -0.21 +0.00 +0.19    | 0.40             | 1.95              | 1.27         | 0      | 130.68      | 697   |
| ff_cold | after  | +0.06 -0.21 +0.02 +0.15    | 0.36             | 1.69              | 1.02         | 0      | 131.77      | 715   |

ss_cold, ff_hot and ff_cold were not run before the fix here. The README's sign-off run on
5187c47 gave 3.56, 2.77 and 2.52 ps pp of jitter and 0.64, 0.20 and 0.08 ps of skew there. Every run after it has 0 errors in 254
bits and eye widths of 0.820 to 0.828 UI (0.764 to 0.780 before, at tt and ss_hot), with the
FFE code, pcode and ncode of the earlier runs. Energy at tt went from 0.2946 to 0.2967 pJ/bit.
The lanes ran two at a time on two cores beside other work.

Before the fix, slots 0 and 1 crossed late and 2 and 3 early. After it the slot means lie within
0.5 ps and the pattern jitter falls by 1.3 ps at tt and 2.0 ps at ss_hot.

The dm to dmb skew rose from 0.29 to 1.03 ps at tt and is 0.86 to 1.27 ps over the corners
(1.27 at ff_hot). dm now rises about 1 ps ahead of dmb's fall and falls about 1 ps after dmb's
rise, at every slot. A window's selection node rises through
its PMOS pass device, opened by wb_k on ph_k rising, and falls through its NMOS pass device,
opened by w_k on phb_k falling. Before the fix phb_k fell 0.5 to 1.1 ps ahead of ph_k even on
the three lighter phases (clocks_lane_old), and that lead had balanced dm's rise against its
fall. The skew stays inside the dm_skew row's 1.5 ps. Giving phb back a lead of that size (a few
fins less trim on every complement) would take the skew back down; it was not tried here.
