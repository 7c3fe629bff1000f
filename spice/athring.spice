* athring analog top

.subckt athring vctrl b0 b1 b2 b3 en pd ibias clk_out div_out vdd vss

xvco vctrl b0 b1 b2 b3 en pd ibias clk_out vdd vss athring_vco
xdiv clk_out pd div_out vdd vss athring_tspc_div16

.ends athring
