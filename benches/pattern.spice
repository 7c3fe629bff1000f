* running-ring pattern at full swing
.ic v(xdut.xvco.p1)={vdd-0.40} v(xdut.xvco.n1)={vdd-0.65}
.ic v(xdut.xvco.p2)={vdd-0.65} v(xdut.xvco.n2)={vdd-0.40}
.ic v(xdut.xvco.p3)={vdd-0.52} v(xdut.xvco.n3)={vdd-0.52}
