###############################################################################
# Created by write_sdc
###############################################################################
current_design athring_band_search
create_clock -name DIV_OUT -period 5.5000 [get_ports {div_out}]
set_timing_derate -cell_delay -early 0.9300
set_timing_derate -net_delay -early 0.9600
set_timing_derate -cell_delay -late 1.0800
set_timing_derate -net_delay -late 1.0700
set_timing_derate -cell_delay -late 1.0200 [get_cells {count_held[7]$_DFFE_PN0P_}]
