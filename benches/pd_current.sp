athring supply current in power-down, band search running from its reference

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.include $ROOT/spice/athring_band_search_cosim.spice

* IP supply, and the 20 uA bench current from a supply of its own
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias_src 20u
rbias bench ibias_src 100meg
vsense_bias ibias_src ibias 0

* control voltage mid-range, EN and RST_N high through driver resistances
vctrl vc_src 0 0.9
rctrl vc_src vctrl 1k
ven en_src 0 {vdd}
ren en_src en 200
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k

* PD rises at 20 ns, after the ring has run from the pattern
vpd pd_src 0 pwl(0 0 20n 0 20.1n {vdd})
rpd pd_src pd 200

* 25 MHz reference through a driver's resistance
vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rref ref_src ref_clk 1k

* no override, target 48 (1.2 GHz)
vset_hi set_hi 0 {vdd}
rovr 0 band_ovr 1k
rset3 0 bs3 1k
rset2 0 bs2 1k
rset1 0 bs1 1k
rset0 0 bs0 1k
rt5 set_hi t5 1k
rt4 set_hi t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

xdut vctrl b0 b1 b2 b3 en pd ibias clk_out div_out vdd 0 athring
xlogic ref_clk rst_n pd en div_out t5 t4 t3 t2 t1 t0 band_ovr bs3 bs2 bs1 bs0
+ b3 b2 b1 b0 cal_busy cal_done cal_fail vdd 0 athring_band_search_cosim

* estimated loads on the outputs
cdiv div_out 0 12f
cbusy cal_busy 0 5f
cdone cal_done 0 5f
cfail cal_fail 0 5f

.include $ROOT/benches/pattern.spice

* Steps may grow to 100 ps, because no frequency is read and the ring stops soon after PD rises.
.control
save vdd#branch pd ref_clk clk_out div_out
tran 10p 1.3u 0 100p
wrdata pd_current.txt -vdd#branch v(pd) v(ref_clk) v(clk_out) v(div_out)
.endc

.end
