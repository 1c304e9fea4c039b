# qmux: slow x node and output runts

In the first qmux the pass gate of the true side hung directly on x, and 2-fin three-high
stacks drove x. x then carried the pass gate, the output inverter behind it and the complement
inverter, and it took about 50 ps to cross. At tt the dm output showed 20-80 % edges near 50 ps
and runt pulses on dmb (mismatched crossing counts in bench/mux41_tb.sp). The fix was to buffer
x with one inverter and to put the pass gate after it, so both outputs pass three stages, with
12/9-fin output inverters for the 8 fF load. dm then rose in 13.8 ps with 3.0 ps of dm/dmb
skew at tt.
