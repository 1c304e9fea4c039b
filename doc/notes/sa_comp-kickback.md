# sa_comp: offset from kickback into unequal source impedances

The first cut was a plain StrongARM with a 2400-fin input pair (slvt) on inp and inn, sized for
the mismatch target alone. In a bisection deck at ss_cold and vdd/2 of common mode, with 1 kohm
on inp (replica node and transmission gate) and 5 kohm on inn (ladder tap), its trip point left
the search range of 20 mV either way, with the sign set by which input had the larger source.
With 1 kohm on both inputs it was within 2 mV.

The cause is the pair's common source. While clk is low it floats up to about 0.52 V, and at
the clock edge the tail pulls it to ground. Through the gate to source capacitance of the large
pair the gates follow it down by as much as 0.47 V at 5 kohm. The two inputs recover with their
own time constants, and the difference during the 100 ps decision is tens of millivolts.

The fix is static preamps with resistor loads ahead of a small StrongARM, so that the inputs
see fixed gates and no clocked node. With one preamp, the StrongARM's kick on the preamp
outputs still reached the inputs through the preamp's gate to drain capacitance, as 5.3 mV of
offset with 1 kohm on inp and 5 kohm on inn and -5.4 mV the other way round (ss_cold, vdd/2).
200 fF on each preamp output brought the first case to 0.03 mV. The cell now has two preamps
and 50 fF on each output of the second (100 fF until the Miller cancellation was added). The
same search on it, at ss_hot and ss_cold with vdd/2 of common mode, finds the trip point within
0.01 mV of zero with ideal sources, with 1 kohm on inp and 5 kohm on inn, and the other way
round, from either latch state. bench/comp.py now drives both inputs through the replica's
own transmission gates, with the replica node's and the ladder tap's resistance behind them
(doc/notes/comp-sources-and-reads.md).
