* Band search with its count brought out, in Icarus

.subckt athring_search_harness ref_clk rst_n pd en div_out t5 t4 t3 t2 t1 t0 band_ovr bs3 bs2 bs1 bs0
+ band3 band2 band1 band0 cal_busy cal_done cal_fail
+ count7 count6 count5 count4 count3 count2 count1 count0 count_taken vdd vss

* slice inputs at half supply
ain [ref_clk rst_n pd en div_out t5 t4 t3 t2 t1 t0 band_ovr bs3 bs2 bs1 bs0]
+ [d_ref_clk d_rst_n d_pd d_en d_div_out d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_band_ovr d_bs3 d_bs2 d_bs1 d_bs0]
+ probe_in
.model probe_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* run the RTL inside its probe, in port order, with the production harness's output delay
alogic [d_ref_clk d_rst_n d_pd d_en d_div_out d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_band_ovr d_bs3 d_bs2 d_bs1 d_bs0]
+ [d_band3 d_band2 d_band1 d_band0 d_cal_busy d_cal_done d_cal_fail
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_count_taken] probe_rtl
.model probe_rtl d_cosim delay=300p simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/athring_search_probe.vvp"]

* band and status through the kit buffers, as in the IP
aout [d_band3 d_band2 d_band1 d_band0 d_cal_busy d_cal_done d_cal_fail]
+ [a_band3 a_band2 a_band1 a_band0 a_cal_busy a_cal_done a_cal_fail] probe_out
.model probe_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p

xbuf_band3 a_band3 vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuf_band2 a_band2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf_band1 a_band1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_band0 a_band0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_busy a_cal_busy vss vss vdd vdd cal_busy sky130_fd_sc_hd__buf_2
xbuf_done a_cal_done vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xbuf_fail a_cal_fail vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2

* count and its strobe, for the bench's record only
aprobe [d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_count_taken]
+ [count7 count6 count5 count4 count3 count2 count1 count0 count_taken] probe_record
.model probe_record dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p

.ends
