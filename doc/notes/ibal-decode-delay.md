# ibal: pattern decode too slow and data dependent

The first two cuts of ibal switched their current 28 to 39 ps after the data edge at tt, and the
delay depended on which input moved. The first drove shared two-device decode stacks from
steady levels (xn, xp), and the second drove one PMOS switch a pattern from NAND gates fed by the
XOR outputs and their inverted copies.

Cause: with only 3 fF allowed on each input, the XOR gates were small and had to drive tens of
femtofarads of sink gates, so every stage ran slow edges into the next. In the second cut the
NAND inputs came from different logic depths (tn from the XOR, xp one inverter later), so half
the pattern changes waited for the extra inverter.

Fix: each input now goes through two inverters (the first takes the whole 3 fF allowance), the
XNOR gates are large and drive only one rank of gates, and every gate of that rank takes xn and
xp alone. Each sink gate is therefore four stages from the inputs. The delay is now 30 to 32 ps
at tt, 36 to 42 ps at ss and 25 to 33 ps at ff, with a spread of at most 6 ps at any corner.

Shown by bench/ibal_tb.sp at tt (delay_on_dm_rise_ps and the others) and by a side bench with
predrv copies on the inputs.
