# ---------------------------------------------------------------------------
# gert_logic.sdc : timing constraints of the logic (ps, fF)
# ---------------------------------------------------------------------------
current_design gert_logic

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# clk1 is divided from clk2 and rises on a rising clk2 edge, so both start at
# 0 and every crossing between them is timed.
create_clock -name clk2 -period 500  -waveform {0 250} [get_ports clk2]
create_clock -name clk1 -period 1000 -waveform {0 500} [get_ports clk1]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Port environment
# ---------------------------------------------------------------------------
set_input_transition 20 [get_ports {reg_we reg_addr[*] reg_wdata[*] word[*] cmp_q cmp_qb}]
set_load 2 [all_outputs]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# word and register bus, launched by flops on clk1, 20 % of the period
set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] word[*]}]
set_input_delay -clock clk1 -max 200 $bus_inputs
set_input_delay -clock clk1 -min 50  $bus_inputs

# The comparator's latch can change at any time after cmp_clk, and zcal takes
# it through two flops, so only the wire is bounded and hold is not checked.
set comparator [get_ports {cmp_q cmp_qb}]
set_input_delay -clock clk1 -max 500 $comparator
set_input_delay -clock clk1 -min 0   $comparator
set_false_path -hold -from $comparator

# por_n is released into the reset synchroniser
set_input_delay -clock clk1 0 [get_ports por_n]
set_false_path -from [get_ports por_n]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# Register read data decodes reg_addr without a flop, so the bus gets 20 %
# of the period at each end and the decode the rest.
set_output_delay -clock clk1 -max 200 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk1 -min 0   [get_ports {reg_rdata[*]}]

# The codes to the analog side change only while the driver is idle, and the
# comparator waits 8 clk1 cycles after a change, so half a cycle is left.
set analog_outputs [get_ports {ffe_sel[*] pcode[*] ncode[*] release_code[*] ibal_code[*] \
                               group_active[*] cmp_clk rep_sel rep_pcode[*] rep_ncode[*] \
                               cal_done cal_fail}]
set_output_delay -clock clk1 -max 500 $analog_outputs
set_output_delay -clock clk1 -min 0   $analog_outputs

# ser84 takes d8 on the falling edge of clk2, 250 ps after launch. The output
# delay is ser84's capture setup at ss_hot, 33.125 ps (schematic, ser84
# bench, bisection on the launch time, 88 bits without error). The capture
# edge at the port carries no tree, so the clk2 insertion delay comes out of
# the 250 ps.
set ser84_setup 33.125
set_output_delay -clock clk2 -clock_fall -max $ser84_setup [get_ports {d8[*]}]
set_output_delay -clock clk2 -clock_fall -min 0            [get_ports {d8[*]}]
