* Ring core with an unreadable capacitor value
.subckt athring_ring_core p1 n1 p2 n2 p3 n3 tref en vdd vss
Cw0 p1 vss 8e-15
Cw1 n1 vss eight
.ends athring_ring_core
