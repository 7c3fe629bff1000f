* running-ring pattern near full swing, stage 3 crossing
.include $ROOT/benches/ring_levels.spice
.ic v(xdut.xvco.p1)={ring_p1} v(xdut.xvco.n1)={ring_n1}
.ic v(xdut.xvco.p2)={ring_p2} v(xdut.xvco.n2)={ring_n2}
.ic v(xdut.xvco.p3)={ring_p3} v(xdut.xvco.n3)={ring_n3}
