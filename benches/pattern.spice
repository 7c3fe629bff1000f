* running-ring pattern near full swing, stage 3 crossing
.ic v(xdut.xvco.p1)={vdd-0.40} v(xdut.xvco.n1)={vdd-0.80}
.ic v(xdut.xvco.p2)={vdd-0.80} v(xdut.xvco.n2)={vdd-0.40}
.ic v(xdut.xvco.p3)={vdd-0.60} v(xdut.xvco.n3)={vdd-0.60}
