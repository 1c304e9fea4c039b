# sa_comp: latch offset larger than the StrongARM pair's

With a 64-fin clocked tail, the first StrongARM behind the preamps let its cross-coupled
devices dominate. A 5 mV threshold shift on one device at a time, at ss_hot and vdd/2, moved
the trip point by 0.054 times the shift for the StrongARM pair (256 fins), 0.118 times for
the latch NMOS (256 fins) and 0.105 times for the latch PMOS (128 fins). Referred to the
StrongARM's own input, the latch devices counted twice as much as the pair, and the whole
comparator came to 0.93 mV sigma by root sum of squares (preamp pairs of 4096 and 1024
fins at the time).

The strong tail discharges xp and xn so fast that little gain builds up before the latch
takes over. An 8-fin tail and a 256-fin latch PMOS bring the latch NMOS to 0.028 and the
PMOS to 0.029 times the shift, and the estimate to 0.68 mV at ss_hot with the first preamp
at 5120 fins and the second at 2048. The comp bench at ss_hot (schematic, 32 seeds,
`signoff sim signoff/gert.toml comp --corner ss_hot`) measures 0.69 mV sigma and a decision
time of 147 ps at 1 mV of overdrive.
