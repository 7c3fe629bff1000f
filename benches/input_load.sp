athring buffer and dummy input load at 1.2 GHz

* supply and the bench current for vbn, power-down held low
vdd vdd 0 {vdd}
ibias vdd ibias_src 20u
rbias vdd ibias_src 100meg
vsense_bias ibias_src ibias 0
xbias ibias 0 vbn vbp vbpc pb vdd 0 athring_bias_mirror

* ring node swing at 1.2 GHz, 0.4 V on each side about vdd - 0.6 V, p and n
* in antiphase, through about a delay stage's output resistance
vdrive_p drive_p 0 sin({vdd - 0.6} 0.2 1.2g 0 0 0)
vdrive_n drive_n 0 sin({vdd - 0.6} 0.2 1.2g 0 0 180)
rbuf_p drive_p buf_src_p 200
rbuf_n drive_n buf_src_n 200
rdummy_p drive_p dummy_src_p 200
rdummy_n drive_n dummy_src_n 200

* input currents sensed at each stage's pins
vin_buf_p buf_src_p buf_p 0
vin_buf_n buf_src_n buf_n 0
vin_dummy_p dummy_src_p dummy_p 0
vin_dummy_n dummy_src_n dummy_n 0

* buffer loaded by the divider and its route, and one dummy input stage
xbuf buf_p buf_n vbn 0 clk_out vdd 0 athring_cml2cmos
xdiv clk_out 0 div_out vdd 0 athring_tspc_div16
cclk clk_out 0 20f
cdiv div_out 0 12f
xdummy dummy_p dummy_n vbn 0 vdd 0 athring_cml2cmos_input

.include $ROOT/spice/athring_tspc_div16.spice

.control
save buf_p buf_n dummy_p dummy_n vin_buf_p#branch vin_buf_n#branch vin_dummy_p#branch vin_dummy_n#branch
tran 5p 10n 0 5p
wrdata load.txt v(buf_p) vin_buf_p#branch v(buf_n) vin_buf_n#branch v(dummy_p) vin_dummy_p#branch v(dummy_n) vin_dummy_n#branch
.endc

.end
