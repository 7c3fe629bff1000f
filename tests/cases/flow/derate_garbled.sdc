###############################################################################
# Created by write_sdc
###############################################################################
current_design athring_band_search
create_clock -name DIV_OUT -period 5.5000 [get_ports {div_out}]
set_timing_derate -early 0,9500
set_timing_derate -late 1.0500
