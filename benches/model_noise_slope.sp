athring stage output slope in the running ring

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param iref=@IREF@

* supply, ring enabled, reference current of the operating point into tref
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd tref {iref}
rref vdd tref 100meg

* bias mirror for the buffers' vbn
ibias vdd ibias 20u
rbias vdd ibias 100meg
xbias ibias 0 vbn vbp vbpc pb vdd 0 athring_bias_mirror

* drawn core with the VCO's buffer on stage 3 and dummies on stages 1 and 2
xcore p1 n1 p2 n2 p3 n3 tref en pb vbn gline gline vdd 0 athring_ring_core
xbuf p3 n3 vbn 0 clk_out vdd 0 athring_cml2cmos
xdummy1 p1 n1 vbn 0 vdd 0 athring_cml2cmos_input
xdummy2 p2 n2 vbn 0 vdd 0 athring_cml2cmos_input

* route estimates of the VCO
@ROUTES@

* start from the running ring
.include $ROOT/benches/ring_levels.spice
.ic v(p1)={ring_p1} v(n1)={ring_n1}
.ic v(p2)={ring_p2} v(n2)={ring_n2}
.ic v(p3)={ring_p3} v(n3)={ring_n3}

.control
save p3 n3

* A fine step keeps several points on each edge near its crossing.
tran 1p @STOP@ 0 @STEP@
wrdata noise_slope.txt v(p3) v(n3)
.endc

.end
