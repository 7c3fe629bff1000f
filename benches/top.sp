athring with its band search from reset

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.include $ROOT/spice/athring_band_search_cosim.spice
.param vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/pattern.spice

* reference clock through a driver's resistance
vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rref ref_src ref_clk 1k

* reset released at 20 ns with the override on, override dropped at 220 ns
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 1k
vovr ovr_src 0 pwl(0 {vdd} 220n {vdd} 220.1n 0)
rovr ovr_src band_ovr 1k

* override band 0111 and target 48 (1.2 GHz)
vset_hi set_hi 0 {vdd}
rset3 0 bs3 1k
rset2 set_hi bs2 1k
rset1 set_hi bs1 1k
rset0 set_hi bs0 1k
rt5 set_hi t5 1k
rt4 set_hi t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* band search driving the DAC bits through kit buffers
xlogic ref_clk rst_n pd en div_out t5 t4 t3 t2 t1 t0 band_ovr bs3 bs2 bs1 bs0
+ b3 b2 b1 b0 cal_busy cal_done cal_fail vdd 0 athring_band_search_cosim

* estimated loads on the status outputs
cbusy cal_busy 0 5f
cdone cal_done 0 5f
cfail cal_fail 0 5f

.control
save clk_out div_out b3
tran 10p 440n
wrdata top.txt v(clk_out) v(div_out) v(b3)
.endc

.end
