athring band ends against extra load on the ring nodes

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode=15 vc=1.3 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice
.include $ROOT/benches/pattern.spice

* extra load on every ring node, on top of the extracted core and the route estimates
.param extra=0
cl_p1 xdut.xvco.p1 0 {extra + 1e-18}
cl_n1 xdut.xvco.n1 0 {extra + 1e-18}
cl_p2 xdut.xvco.p2 0 {extra + 1e-18}
cl_n2 xdut.xvco.n2 0 {extra + 1e-18}
cl_p3 xdut.xvco.p3 0 {extra + 1e-18}
cl_n3 xdut.xvco.n3 0 {extra + 1e-18}

.control
save clk_out

* band 15 at 1.3 V, then at 1.1 V, with and without the extra load
foreach control 1.3 1.1
  alterparam vc = $control
  foreach load 0 15f
    alterparam extra = $load
    reset
    tran 10p 20n
    meas tran span trig v(clk_out) val=0.85 rise=12 targ v(clk_out) val=0.85 rise=22
    let ghz = 10 / span / 1e9
    echo band 15 at $control V with $load extra per ring node: $&ghz GHz
    destroy all
  end
end

* band 0 at 0.5 V, the low end, without the extra load
alterparam extra = 0
alterparam bandcode = 0
alterparam vc = 0.5
reset
tran 10p 30n
meas tran span trig v(clk_out) val=0.85 rise=6 targ v(clk_out) val=0.85 rise=10
let ghz = 4 / span / 1e9
echo band 0 at 0.5 V: $&ghz GHz
.endc

.end
