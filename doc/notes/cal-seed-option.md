# cal: the seed option after the header is ignored

ngspice keeps the first `.option seed` that it reads and warns "Multiple 'option seed=val|random'
found!" for the others. The header that signoff hands to a command bench carries
`.option seed=1 reltol=1e-3`, so a deck that includes the header and then adds its own seed line
draws the same offsets for every seed. build/run/cal/dev/seedtest.sp shows it: an agauss
parameter read -1.1397 with seed 1101 and with seed 1213 placed after a seed=1 line, and -0.2636
and -0.3124 with the same seeds placed first.

The cal bench writes its seed line above the header include. Every bench that uses
mismatch.seed_line with the signoff header needs the same order.
