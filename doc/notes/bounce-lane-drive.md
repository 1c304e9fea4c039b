# bounce: the deck driven and loaded as the lane

## 1. Change

At ff_hot the bounce bench printed 17.52 mVpp while the lane of the same run moved vddd by
20.53 mVpp over its compared bits (design review finding DR38). About half of the gap was the
bench's 100 ohm resistor in place of the channel and far end, and the rest its two-inverter data
drive in place of mux41.

The bounce deck now carries the lane's data path from the clock inputs to the far end. Four
4 GHz bench phases with 15 ps edges feed clkrx through 100 ohm, as in the lane. The first
divider (div2) hangs on ph0 and phb0 as their load and is held in reset, so it never toggles.
Four 4 Gb/s PWL streams feed mux41 through 1 kohm (as in mux41_tb), one word every 250 ps, 60 ps
after ckin0's rise. mux41's dm, dp and dn2 with their complements drive the driver and ibal.
Each pad goes into its own channel.sp ladder, and the two ladders end in farend, exactly as
bench/lane.py wires them. The package (0.3 nH and 0.5 ohm) onto decap's 10 pF is unchanged, and
so is the window of 127 bits, which now starts 0.5 ns of mux latency plus 2.4 ns after the first
stream edge.

The deck's operating point failed at ss_hot and ss_cold with "Transient op failed, timestep too
small" (schematic, `python3 bench/bounce.py --corner ss_hot build/run/bounce/ss_hot` on commit
27b2075) and needed source stepping at ff_hot. The C2MOS retiming flops in mux41 leave a master or
slave node floating at DC, and the first stream word (0000 in PRBS7) put dm low against the
pre-driver nodesets, which assume dm high. The fix holds word 0 at 1111, with the pattern from
word 1, and sets .ic on every flop's master and slave at the levels that word gives, and on
mux41's six outputs. The held levels agree with the driven ones, so nothing steps at t = 0. The
operating point then converges by dynamic gmin stepping at every corner.

The bench also prints the pad rise and fall times (pad_rise_ps and pad_fall_ps), the time in
which the differential pad voltage passes from -30 % to +30 % of its largest magnitude in the
window, averaged over every zero crossing. `--lane LANE_JSON` runs the row's deck at every code
of a lane run (FFE, pcode, ncode, ibal and release), so the two can be set side by side.

A row run costs 348 to 384 CPU s (schematic, commit 1a1377f), against 392 to 440 CPU s for the
old deck in the last record (note bounce-variants), so the channel and mux41 add no cost. The
operating point is now cheap, because nothing in it floats.

## 2. Lane and Bench at Every Corner

The lane prints vddd_pp_mv, the peak to peak of vddd over its 254 compared bits timed at the
transmitter's pads (note lane-bits-count). The lanes ran on commit 9616890 (schematic,
`python3 bench/lane.py lane --corner C build/run/lane/C`) and the bounce bench on commit 1a1377f
(schematic, `python3 bench/bounce.py --corner C build/run/bounce/C`, the fast corners from
`make bounce_variants CORNER=C` into build/run/bounce_variants/C, and `--lane
build/run/lane/C/lane.json` into build/run/bounce_lane/C). The following table compares them.
Every lane ran at FFE code 8 with ibal codes 1, 2, 2 and 3, release codes 0 to 3, 254 bits and
no error. The bench row takes pcode and ncode from the replica and the ibal codes from
model/ibal_table.txt, which are the same ibal codes.

| Corner  | Lane (mVpp) | Lane codes p/n | Bench row (mVpp) | Row codes p/n | Bench at lane codes (mVpp) | Lane minus bench at its codes |
|---------|-------------|----------------|------------------|---------------|----------------------------|-------------------------------|
| tt      | 15.80       | 48/48          | 15.96            | 52/46         | 15.74                      | +0.06                         |
| ss_hot  | 16.55       | 104/92         | 16.71            | 110/89        | 16.58                      | -0.03                         |
| ss_cold | 13.32       | 86/81          | 12.93            | 90/78         | 13.17                      | +0.15                         |
| ff_hot  | 23.54       | 19/23          | 23.65            | 22/22         | 23.55                      | -0.01                         |
| ff_cold | 19.79       | 10/15          | 19.88            | 13/15         | 19.67                      | +0.12                         |

The bench now agrees with the lane within 1 mVpp at every corner, both at its own codes and at
the lane's. The lane's two PRBS7 periods differ by 0.1 to 0.5 mVpp among themselves (ff_hot
23.06 and 23.54, ss_cold 13.08 and 13.32), which is the scale of what remains. A first form of
the deck, with word 0 taken from the pattern rather than held at 1111, gave 23.15 mVpp at the
lane's ff_hot codes (build/run/bounce_first on commit d97507a), so where the 127-bit window falls
and how the tank starts move the figure by about 0.4 mVpp.

The old deck at today's codes gave 19.96 mVpp at ff_hot (schematic, the tree of commit 544a6ce
in build/run/old_deck/tree, `python3 bench/bounce.py --corner ff_hot build/run/old_deck/ff_hot`),
against 23.65 mVpp for the new deck and 23.54 for the lane. The supply_bounce row (at most
40 mVpp at the fast corners) is met with 16 mVpp to spare.

## 3. Release Order on the Lane

`make lane_release_variants` runs the lane at ff_hot and ff_cold with every release code at 0
(schematic, commit a84456d's target on the lane of commit 9616890, build/run/lane_release0/C).
The bounce bench's variants give the pad edges on the same wiring. The following table sets
every group at once against the release order (codes 0 to 3).

| Figure                                        | ff_hot in order | ff_hot at once | ff_cold in order | ff_cold at once |
|-----------------------------------------------|-----------------|----------------|------------------|-----------------|
| Lane vddd peak to peak (mVpp)                 | 23.54           | 21.63          | 19.79            | 19.26           |
| Lane far-end eye height (mVppd)               | 127.90          | 130.72         | 130.09           | 131.56          |
| Lane far-end eye width (UI)                   | 0.824           | 0.828          | 0.828            | 0.828           |
| Lane energy (pJ/bit)                          | 0.3549          | 0.3512         | 0.3487           | 0.3454          |
| Bench vddd peak to peak (mVpp)                | 23.65           | 21.78          | 19.88            | 19.55           |
| Bench pad rise, -30 % to +30 % (ps)           | 7.10            | 6.25           | 6.26             | 5.62            |
| Bench pad fall, +30 % to -30 % (ps)           | 7.09            | 6.25           | 6.21             | 5.52            |
| Bench idle exit, groups 4 cycles apart (mVpp) | 15.92           | 19.37          | 15.34            | 19.21           |

On PRBS7 the release order buys nothing at the fast corners. With every group at once the lane's
vddd moves 1.91 mVpp less at ff_hot and 0.53 mVpp less at ff_cold, its eye is 2.8 and 1.5 mV
taller, and its energy is 1 % lower. What the order does buy is a slower pad edge, by 0.85 ps at
ff_hot and 0.64 ps at ff_cold. The earlier credit of 1.8 to 4.1 mVpp came from the old deck and
was about the size of its gap to the lane.

The reason is the time scale. The tank's resonance is 1/(2 pi sqrt(0.3 nH x 10 pF)) = 2.9 GHz,
a period of 344 ps, while the four groups are spread over 4 to 12.5 ps. The current of one edge
reaches the tank as one pulse whichever way the groups are released, and a spread of 12.5 ps
lowers its 2.9 GHz content by under 0.5 %. The release codes also switch gate load onto every
pre-driver's first stage, which is charged from vddd on each edge, and the ibal codes were chosen
with that load in place. Neither effect was separated by a run of its own.

The idle exit is another matter. There the groups leave idle 4 word-clock cycles apart (4 ns,
longer than the tank's 1.2 ns envelope), so each step rings out before the next one, and the
order buys 3.5 mVpp at ff_hot and 3.9 mVpp at ff_cold. Both exit figures are higher than on the
old deck (9.10 and 15.78 mVpp at ff_hot in the last record). The exit deck at ff_hot with a
100 ohm resistor in place of the channel and far end, and no other change, gives 9.17 mVpp against
15.92 with them (schematic, build/run/exit_resistor/ff_hot, the deck of
build/run/bounce_variants/ff_hot/exit with four lines replaced). Over the 2.4 ns after each
group's exit vddd moves 6.4 to 8.2 mVpp with the resistor and 9.5 to 13.6 mVpp with the channel.
A group that leaves idle moves each pad's level as well as
their difference. A resistor between the pads carries only the difference, while each channel
presents 50 ohm to ground until its reflection returns 2.4 ns later, so the step of the pads'
common level also draws from vddd. That reading was not separated by a further run.

## 4. Runs Not Made

The bounce bench went through `signoff sim signoff/gert.toml bounce --corner ff_cold` once, on
commit 1a1377f's bench, and printed 19.876 mVpp (supply_bounce met), the same as the standalone
run. `signoff sim signoff/gert.toml lane --corner tt`, with the lane and eye code of commit 9616890, printed vddd_pp_mv
15.8 mVpp with lane_vddd_pp met, and 254 bits with no error, the same as the standalone lane. The
other corners ran standalone only, and the bounce variants only at ff_hot and ff_cold. The lane_release_variants target was run
through make with SIGNOFF_DIR set, to keep its block measurement on one core.
