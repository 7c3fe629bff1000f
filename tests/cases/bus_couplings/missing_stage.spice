* Ring core whose third stage has no wiring
.subckt athring_ring_core p1 n1 p2 n2 p3 n3 tref en vdd vss
Cw0 p1 vss 8e-15
Cw1 n1 vss 8e-15
Cw2 p2 vss 8e-15
Cw3 n2 vss 8e-15
.ends athring_ring_core
