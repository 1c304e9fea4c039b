###############################################################################
# Created by write_sdc
###############################################################################
current_design gert_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk2 -period 500.0000 [get_ports {clk2}]
set_propagated_clock [get_clocks {clk2}]
create_clock -name clk1 -period 1000.0000 [get_ports {clk1}]
set_propagated_clock [get_clocks {clk1}]
set_input_delay 0.0000 -clock [get_clocks {clk1}] -min -add_delay [get_ports {cmp_q}]
set_input_delay 500.0000 -clock [get_clocks {clk1}] -max -add_delay [get_ports {cmp_q}]
set_input_delay 0.0000 -clock [get_clocks {clk1}] -min -add_delay [get_ports {cmp_qb}]
set_input_delay 500.0000 -clock [get_clocks {clk1}] -max -add_delay [get_ports {cmp_qb}]
set_input_delay 0.0000 -clock [get_clocks {clk1}] -add_delay [get_ports {por_n}]
set_input_delay 50.0000 -clock [get_clocks {clk1}] -min -add_delay [get_ports {reg_addr[0]}]
set_input_delay 200.0000 -clock [get_clocks {clk1}] -max -add_delay [get_ports {reg_addr[0]}]
set_input_delay 50.0000 -clock [get_clocks {clk1}] -min -add_delay [get_ports {reg_addr[1]}]
set_input_delay 200.0000 -clock [get_clocks {clk1}] -max -add_delay [get_ports {reg_addr[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk1}] -min -add_delay [get_ports {cmp_clk}]
set_output_delay 500.0000 -clock [get_clocks {clk1}] -max -add_delay [get_ports {cmp_clk}]
set_output_delay 0.0000 -clock [get_clocks {clk2}] -clock_fall -min -add_delay [get_ports {d8[0]}]
set_output_delay 33.1250 -clock [get_clocks {clk2}] -clock_fall -max -add_delay [get_ports {d8[0]}]
set_output_delay 500.0000 -clock [get_clocks {clk1}] -max -add_delay [get_ports {rep_pcode[6]}]
set_output_delay 0.0000 -clock [get_clocks {clk1}] -min -add_delay [get_ports {rep_sel}]
set_output_delay 500.0000 -clock [get_clocks {clk1}] -max -add_delay [get_ports {rep_sel}]
set_false_path -hold\
    -from [list [get_ports {cmp_q}]\
           [get_ports {cmp_qb}]]
set_false_path\
    -from [get_ports {por_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {cal_done}]
set_load -pin_load 2.0000 [get_ports {cal_fail}]
set_load -pin_load 2.0000 [get_ports {cmp_clk}]
set_load -pin_load 2.0000 [get_ports {rep_sel}]
set_load -pin_load 2.0000 [get_ports {d8[7]}]
set_load -pin_load 2.0000 [get_ports {d8[6]}]
set_load -pin_load 2.0000 [get_ports {d8[5]}]
set_load -pin_load 2.0000 [get_ports {d8[4]}]
set_load -pin_load 2.0000 [get_ports {d8[3]}]
set_load -pin_load 2.0000 [get_ports {d8[2]}]
set_load -pin_load 2.0000 [get_ports {d8[1]}]
set_load -pin_load 2.0000 [get_ports {d8[0]}]
set_load -pin_load 2.0000 [get_ports {ffe_sel[7]}]
set_load -pin_load 2.0000 [get_ports {ffe_sel[6]}]
set_input_transition 20.0000 [get_ports {word[4]}]
set_input_transition 20.0000 [get_ports {word[3]}]
set_input_transition 20.0000 [get_ports {word[2]}]
set_input_transition 20.0000 [get_ports {word[1]}]
set_input_transition 20.0000 [get_ports {word[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
