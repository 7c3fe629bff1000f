# Band search timing constraints

current_design athring_band_search

# Clocks
# DIV_OUT is declared first because synthesis takes the first clock's period as its target.
create_clock -name DIV_OUT -period 5.5 [get_ports div_out]
create_clock -name REF_CLK -period 40.0 [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The VCO runs free of the reference, and the count crosses only by request and acknowledge through two-flip-flop synchronisers.
set_clock_groups -asynchronous -group [get_clocks REF_CLK] -group [get_clocks DIV_OUT]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# PD is asynchronous like RST_N, and also drives the reference clock gate.
set inputs [list [get_ports rst_n] [get_ports pd] [get_ports en] [get_ports band_ovr] \
  [get_ports {target[*]}] [get_ports {band_set[*]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock REF_CLK -max 10.0 $inputs
set_input_delay -clock REF_CLK -min 1.0 $inputs

# Outputs
set outputs [all_outputs]
set_load 0.01 $outputs
set_output_delay -clock REF_CLK -max 10.0 $outputs
set_output_delay -clock REF_CLK -min 0.0 $outputs
