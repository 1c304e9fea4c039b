* ---------------------------------------------------------------
* ser84.sp : 8:4 serialiser on the 2 GHz clock
* ---------------------------------------------------------------
.subckt ser84 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vdd vss

* capture rank, ck2 falling
Xlo0 d0 ck2b lo0 vdd vss dff_ret
Xlo1 d1 ck2b lo1 vdd vss dff_ret
Xlo2 d2 ck2b lo2 vdd vss dff_ret
Xlo3 d3 ck2b lo3 vdd vss dff_ret
Xhi0 d4 ck2b hi0 vdd vss dff_ret
Xhi1 d5 ck2b hi1 vdd vss dff_ret
Xhi2 d6 ck2b hi2 vdd vss dff_ret
Xhi3 d7 ck2b hi3 vdd vss dff_ret

* second half re-timed, ck2 rising
Xrt0 hi0 ck2 rt0 vdd vss dff_ret
Xrt1 hi1 ck2 rt1 vdd vss dff_ret
Xrt2 hi2 ck2 rt2 vdd vss dff_ret
Xrt3 hi3 ck2 rt3 vdd vss dff_ret

* output select
* lo is chosen while ck2 is high and rt while ck2 is low, so each input is
* passed only after it has settled and is released before it next changes.
* d[i] therefore reaches q one mux delay after the ck2 rise that follows the
* capture edge, and d[i+4] one mux delay after the next ck2 fall.
Xmx0 lo0 rt0 ck2 q0 vdd vss mux2
Xmx1 lo1 rt1 ck2 q1 vdd vss mux2
Xmx2 lo2 rt2 ck2 q2 vdd vss mux2
Xmx3 lo3 rt3 ck2 q3 vdd vss mux2

.ends ser84
