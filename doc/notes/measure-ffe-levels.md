# measure: DC sweep of the FFE code

A DC sweep over the FFE code did not converge at any point (Newton failed even with itl2 =
1000) because the FFE pre-driver chains flip between points, and it spent 90 s doing so. The
settled levels are now taken in a stepped transient that holds each state 200 ps and samples it
5 ps before the next change, and the run fails on more than 0.1 mV of drift in the last 20 ps.
A 150 ps hold left a 12 ps tail at ss_hot.
