athring wake from power-down with EN high

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice

* supply, and the 20 uA bench current present throughout
vdd vdd 0 {vdd}
ibias vdd ibias_src 20u
rbias vdd ibias_src 100meg
vsense_bias ibias_src ibias 0

* control voltage mid-range, EN high through a driver's resistance
vctrl vc_src 0 0.9
rctrl vc_src vctrl 1k
ven en_src 0 {vdd}
ren en_src en 200

* PD falls at 20 ns, from a ring that has been powered down since time zero
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_src pd 200

* band 1000, which the search holds for its first 4 us
.param bandcode=8
.include $ROOT/benches/bits.spice

xdut vctrl b0 b1 b2 b3 en pd ibias clk_out div_out vdd 0 athring
cdiv div_out 0 12f

* 450 ns after PD falls, which holds every corner's wake (at most 317 ns) and a
* few periods beyond it; a wake later than the record fails
.control
save pd clk_out div_out xdut.xvco.p3 xdut.xvco.n3
tran 10p 470n 0 10p
wrdata wake_clock.txt v(pd) v(clk_out) v(div_out) v(xdut.xvco.p3) v(xdut.xvco.n3)
.endc

.end
