###############################################################################
# Created by write_sdc
###############################################################################
current_design athring_band_search
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name DIV_OUT -period 5.5000 [get_ports {div_out}]
set_clock_uncertainty -setup 0.2000 DIV_OUT
set_clock_uncertainty -hold 0.0500 DIV_OUT
set_propagated_clock [get_clocks {DIV_OUT}]
create_clock -name REF_CLK -period 40.0000 [get_ports {clk_ref}]
set_clock_uncertainty -setup 0.2000 REF_CLK
set_clock_uncertainty -hold 0.0500 REF_CLK
set_propagated_clock [get_clocks {REF_CLK}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {DIV_OUT}]\
 -group [get_clocks {REF_CLK}]
set_input_delay 1.0000 -clock [get_clocks {REF_CLK}] -min -add_delay [get_ports {rst_n}]
set_input_delay 10.0000 -clock [get_clocks {REF_CLK}] -max -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {REF_CLK}] -min -add_delay [get_ports {band[0]}]
set_output_delay 10.0000 -clock [get_clocks {REF_CLK}] -max -add_delay [get_ports {band[0]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {band[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
