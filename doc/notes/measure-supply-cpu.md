# measure: driver supply run over its CPU allowance

The driver supply run at every FFE code 0 to 8, both data polarities and a 1 ps largest step took
207 CPU s at tt, against about 120 s allowed for the supply runs together. A 2 ps largest step
gave the same bit means within 0.4 % (3.493 against 3.508 mA at code 0, pattern 00) and 116 s.
The run now takes FFE codes 0, 2, 4, 6 and 8 and fills the odd codes with the quadratic through
the three nearest measured codes. Checked against the full run at tt, that fill is within 39 uA
(0.7 %) of the measured odd codes. The driver and ibal supply runs then take 106 to 124 CPU s a
corner.

Shown by build/run/model/proto (tt) and build/run/model/choose_ibal/measure (every corner).

The two supply runs have since become one (measure-supply-loading), which takes 112 to 148 CPU s
a corner. The comparator step now runs comp_params in its nominal mode (offsets and decision time
without mismatch seeds), 4 to 9 CPU s against 38 to 59 s with two seeds. The whole of measure.py
then took 199 to 262 CPU s a corner (build/run/model2/choose_ibal/measure), against 241 to
298 s before (build/run/model/choose_ibal/measure), on a shared machine in both cases.
