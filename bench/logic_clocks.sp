* ---------------------------------------------------------------
* logic_clocks.sp : the logic's clk2 and clk1 inputs as routed
* ---------------------------------------------------------------
* From the routed netlist of `taskset -c 2,3 python3 bench/flow.py
* --folder build/run/flow` on commit a8d35a0 (6_final.v, 6_final.spef).
* CTS roots clk2 on one BUFx8_ASAP7_75t_L and clk1 on two, whose A pins
* take 0.884 fF each in the LVT TT Liberty (0.823 at SS, 0.976 at FF).
* The wire is the SPEF total of each port's net, so it scales with
* wire_scale.
*
* Net    Root pins         Pin load   Wire
* clk2   1 x BUFx8 A       0.884 fF   0.712 fF
* clk1   2 x BUFx8 A       1.767 fF   4.036 fF
.subckt logic_clocks clk2 clk1 vss
Cclk2  clk2 vss {0.884f + 0.712f*wire_scale}
Cclk1  clk1 vss {1.767f + 4.036f*wire_scale}
.ends logic_clocks
