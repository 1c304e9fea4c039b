# comp_rn: comparator noise frozen between decisions

comp_rn draws a seeded Gaussian noise sample for every decision. In the first version the
random state was seeded inside a conditional block, and Verilator 5.046 turned that state into a
local variable that restarted at every cmp_clk rise, so every decision saw the same noise sample.
The DR16 case could not show the fault: a copy of zcal that rereads the final and next code
passed the noisy-comparator case when it should have raised cal_fail on most seeds. The state is
now read first and written back with a nonblocking assignment, after which that copy of zcal
flags 15 of 16 seeds and the real zcal none.
