* athring with its band search from reset, the count brought out
* (decks set ref_period, target and stop_time)

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.include $ROOT/benches/search_harness.spice
.param vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/pattern.spice

* reference clock through a driver's resistance
vref ref_src 0 pulse(0 {vdd} {ref_period / 2} 100p 100p {ref_period / 2 - 100p} {ref_period})
rref ref_src ref_clk 1k

* reset released at 20 ns, override off
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 1k
rovr 0 band_ovr 1k
rset3 0 bs3 1k
rset2 0 bs2 1k
rset1 0 bs1 1k
rset0 0 bs0 1k

* target bits from logic drivers
vt5 t5_src 0 {vdd*(floor(target/32)-2*floor(target/64))}
vt4 t4_src 0 {vdd*(floor(target/16)-2*floor(target/32))}
vt3 t3_src 0 {vdd*(floor(target/8)-2*floor(target/16))}
vt2 t2_src 0 {vdd*(floor(target/4)-2*floor(target/8))}
vt1 t1_src 0 {vdd*(floor(target/2)-2*floor(target/4))}
vt0 t0_src 0 {vdd*(floor(target/1)-2*floor(target/2))}
rt5 t5_src t5 1k
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

* band search driving the DAC bits through kit buffers
xlogic ref_clk rst_n pd en div_out t5 t4 t3 t2 t1 t0 band_ovr bs3 bs2 bs1 bs0
+ b3 b2 b1 b0 cal_busy cal_done cal_fail
+ count7 count6 count5 count4 count3 count2 count1 count0 count_taken vdd 0 athring_search_harness

* estimated loads on the status outputs
cbusy cal_busy 0 5f
cdone cal_done 0 5f
cfail cal_fail 0 5f

.csparam stop_time={stop_time}

.control
save clk_out ref_clk rst_n b3 b2 b1 b0 cal_busy cal_done cal_fail t5 t4 t3 t2 t1 t0 count7 count6 count5 count4 count3 count2 count1 count0 count_taken
tran 20p $&stop_time 0 10p
linearize
wrdata search.txt v(clk_out) v(ref_clk) v(rst_n) v(b3) v(b2) v(b1) v(b0) v(cal_busy) v(cal_done) v(cal_fail) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(count_taken)
.endc
