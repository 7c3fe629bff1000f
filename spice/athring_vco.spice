* athring voltage-controlled oscillator

.subckt athring_vco vctrl b0 b1 b2 b3 en pd ibias clk_out vdd vss

* bias and tail reference currents
xbias ibias pd vbn vbp vbpc pb vdd vss athring_bias_mirror
xdac b0 b1 b2 b3 vbp vbpc tref vdd vss athring_band_dac
xv2i vctrl vbpc tref vdd vss athring_v2i

* ring, its tails clamped by EN low or PD high, its gate line driven by the regulator
xgate pd en vss vss vdd vdd core_en sky130_fd_sc_hd__and2b_1
xcore p1 n1 p2 n2 p3 n3 tref core_en pb vbn gline gline vdd vss athring_ring_core

* output buffer on stage 3, matching dummies on stages 1 and 2
xbuf p3 n3 vbn pd clk_out vdd vss athring_cml2cmos
xdummy1 p1 n1 vbn pd vdd vss athring_cml2cmos_input
xdummy2 p2 n2 vbn pd vdd vss athring_cml2cmos_input

* estimated wire loads of the routes outside the drawn core: each ring node to
* its buffer input stage, tref to the DAC and V2I outputs, and the clock output
cw_p1 p1 vss 5f
cw_n1 n1 vss 5f
cw_p2 p2 vss 5f
cw_n2 n2 vss 5f
cw_p3 p3 vss 5f
cw_n3 n3 vss 5f
cw_tref tref vss 10f
cw_clk clk_out vss 20f

.ends athring_vco
