# ibal: untrimmed sink does not track the calibrated driver

The first-cut balancer drew its pattern current through fixed resistor branches behind
untrimmed 48 to 192-fin code switches and 128 to 160-fin pattern switches. Its current moved by
-26 % to +34 % over the five corners, while the calibrated driver moves by about 5 %, so no one
ibal table could serve every corner (design review finding DR17).

Cause: neither the switches nor the resistors see the impedance calibration. The FET share of
the sink follows the process and temperature corner, and the resistor share follows res_scale.

Fix: the sink is now built of balance units. A unit is a pull-up half and a pull-down half of
1.5 driver legs in series, trimmed by pcodeb6..3 and ncode6..3 with the same slot structure as
the driver's FFE legs (enable at the rail, data device at the leg node). Code bit k of a pattern
switches 2^k units. The static code bit drives the pull-up data gates and the pattern enable the
pull-down data gates, so a unit whose code bit is clear carries no current and the pattern
enable always sees the same load. Bits 2 to 0 cannot be split into whole fins at this size, so
each unit base carries the mean share of them.

Static current of one unit at the replica balance codes, every pattern checked (schematic,
ngspice operating point in build/run/bounce/static.py). Code 7 is seven units to within 0.1 %
at every corner, and code 0 draws 16 nA at tt (bench/ibal_tb.sp). The following table gives the
unit current a corner.

| Corner  | vdd (V) | pcode, ncode | One unit (mA) | Code 7 (mA) |
|---------|---------|--------------|---------------|-------------|
| tt      | 0.700   | 35, 39       | 0.303         | 2.118       |
| ss_hot  | 0.665   | 101, 107     | 0.297         | 2.075       |
| ss_cold | 0.665   | 76, 85       | 0.294         | 2.055       |
| ff_hot  | 0.735   | 15, 17       | 0.317         | 2.218       |
| ff_cold | 0.735   | 6, 6         | 0.300         | 2.101       |

The unit current stays within -3 % and +5 % of its value at tt, and its conductance within
-5.5 % (ff_cold) and +3.2 % (ss_hot), against -26 % to +34 % for the first cut.
