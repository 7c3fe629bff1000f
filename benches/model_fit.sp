athring VCO at band 8 and 0.9 V for the model fit

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode=8 vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice

* start from the running ring at the common mode that the core runs settled to
.include $ROOT/benches/ring_levels.spice
.param cm_shift=@SHIFT@
.ic v(xdut.xvco.p1)={ring_p1 + cm_shift} v(xdut.xvco.n1)={ring_n1 + cm_shift}
.ic v(xdut.xvco.p2)={ring_p2 + cm_shift} v(xdut.xvco.n2)={ring_n2 + cm_shift}
.ic v(xdut.xvco.p3)={ring_p3 + cm_shift} v(xdut.xvco.n3)={ring_n3 + cm_shift}

.control
save clk_out
tran 10p 10n
wrdata fit.txt v(clk_out)
.endc

.end
