# measure: operating-point loops fell into gmin stepping

The first code sweeps in bench/measure.py set the code bits with alter and ran op at every
code. Every point fell into gmin stepping, 256 replica points took 12 to 26 s, and one point
(tt, pcode 13) settled at -91 V on the PU node with no warning. The sweeps are now a DC sweep of
one code source that B-sources decode into the seven bits, so each point starts from the last.
The replica sweep takes 0.3 s and the driver's two 128-point sweeps 14 to 26 s, and a rail check
rejects any point outside the supplies.
