# Band search power after CAL_DONE and under PD

read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design athring_band_search

# Clocks
create_clock -name REF_CLK -period 40.0 [get_ports clk_ref]
create_clock -name DIV_OUT -period 13.3333 [get_ports div_out]
set_input_transition 0.1 [all_inputs]

# Outputs drive the kit's buf_2
set_load 0.00173 [all_outputs]

# Load on DIV_OUT, which the divider charges from the IP's supply
report_net -digits 5 div_out

# Power of each recorded state
foreach {state vcd} [list idle $::env(LOGIC_IDLE_VCD) pd $::env(LOGIC_PD_VCD)] {
  read_vcd -scope tb_power/dut $vcd
  puts "power $state"
  report_power -digits 5
}
