clocks_lane_tb : the clocks bench on the lane's phase edges
* ---------------------------------------------------------------
* clocks_lane_tb.sp : clocks bench with 15 ps clock ramps
* ---------------------------------------------------------------
* The lane drives ckin0..3 with 15 ps ramps (0 to 100 %) through 100 ohm.
* The later .param wins over the one in clocks_tb.sp.
.include clocks_tb.sp
.param tedge = 15p
.end
