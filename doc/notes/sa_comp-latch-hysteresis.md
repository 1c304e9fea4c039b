# sa_comp: hysteresis from the SR latch

The first cut drove a NAND SR latch straight from the StrongARM outputs om and op. The load
that a NAND input puts on om depends on the latch state, so the trip point depended on the
previous decision: +3.2 mV with q starting low and -3.0 mV with q starting high, from ideal
sources at ss_cold and vdd/2 (1.7 mV either way with 1 kohm sources). In calibration this
would bias every search toward the last decision.

Two equal inverters now buffer om and op, and a NOR latch behind them takes their outputs.
Both inverters see the same state at every decision. The same search on the present cell
finds the trip point within 0.01 mV of zero from both starting states, at ss_hot and ss_cold,
which is the search's resolution.
