athring ring frequency against tail current


vdd vdd 0 {vdd}
ven en 0 {vdd}

* reference current into the tail diode, from a bench source with its own resistance
iref vdd tref 50u
rref vdd tref 100meg

xcore p1 n1 p2 n2 p3 n3 tref en pb vbn gline gline vdd 0 athring_ring_core

* bias for the buffer input stages, which load every stage as in the VCO
ibias vdd ibias 20u
rbias vdd ibias 100meg
xbias ibias 0 vbn vbp vbpc pb vdd 0 athring_bias_mirror
xload1 p1 n1 vbn 0 vdd 0 athring_cml2cmos_input
xload2 p2 n2 vbn 0 vdd 0 athring_cml2cmos_input
xload3 p3 n3 vbn 0 vdd 0 athring_cml2cmos_input

.ic v(p1)={vdd-0.40} v(n1)={vdd-0.65} v(p2)={vdd-0.65} v(n2)={vdd-0.40} v(p3)={vdd-0.52} v(n3)={vdd-0.52}

.control
save p3 n3
foreach current 30u 45u 60u 80u 110u 150u 200u 260u 360u
  alter iref dc = $current
  tran 10p 30n
  wrdata sweep_{$current}.txt v(p3) v(n3)
  destroy all
end
.endc

.end
