# ibal: code 7 far below seven units

In the first cut the three code switches of a pattern sat above a shared stack of two decode
devices. Code 1 gave 0.49 mA at tt but code 7 gave only 1.8 to 2.3 mA, against 3.5 mA for seven
units, and code 4 gave 1.4 to 1.6 mA.

Cause: the shared decode stack dropped a growing share of the supply as the code rose, and it
lifted the sources of the code switches, which lost gate drive.

Fix: one switch device a pattern (a 160-fin PMOS at the top, or a 128-fin NMOS at the bottom),
and code switches with their sources at vss or just above the 128-fin NMOS. Code 7 now reaches
2.3 to 2.7 mA at tt. The remaining compression comes from the switch devices. A full 3.5 mA at
tt would need about twice their fins and a larger sink gate load, which would add delay.

Shown by the static table of bench/ibal_tb.sp (i_pXX_k7_ma) at tt.
