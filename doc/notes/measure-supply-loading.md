# measure: balance units switched early without the driver's load on dm

The ibal supply run drove only gert_tx's tapsel and pre-driver copies, and the driver supply run
only the driver. With one pattern's units at code 7 and the rest off, the ibal run split the
unit current of pattern 10 at ff_cold into 1.12 mA in its own bit and 1.06 mA in the next. The
bounce bench's run of the same setting (schematic, build/run/bounce/sweep_ff_cold, bit windows
placed as in measure.py) gives 0.84 mA and 1.29 mA, and patterns 01 and 11 moved the same way.
The units conducted about 7 ps later on the bounce bench.

Cause: in gert_tx, dm and dp also drive the driver's twelve tapsel inputs, which slows their
edges. The ibal run left that load out, so the copies and the units switched early.

Fix: one supply run now holds the driver, every copy (the dummy loads on dmb and dpb too) and
ibal on the same data nets, driven by two inverters of qmux's output stage, as the bounce bench
does. Its segments are the driver at FFE codes 0, 2, 4, 6 and 8 with ibal off, then patterns 00
and 11, then 01 and 10, at code 7 and FFE code 8. Two patterns share a segment, because the own
and next shares of both stay separable over its eight bits. Pattern 10 then splits into 0.80 mA
and 1.33 mA at ff_cold (build/run/model2/supply_ff_cold). The run took 144 to 148 CPU s at tt,
ff_cold and ff_hot, against 106 to 124 CPU s for the two runs it replaces.
