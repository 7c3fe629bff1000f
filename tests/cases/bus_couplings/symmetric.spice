* Ring core with mirror-image bus couplings
.subckt athring_ring_core p1 n1 p2 n2 p3 n3 tref en vdd vss
X0 p1 p3 tail1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
Cw0 p1 vss 5e-15
Cw1 p1 vss 3e-15
Cw2 n1 vss 8e-15
Cw3 p2 vss 8e-15
Cw4 n2 vss 8e-15
Cw5 p3 vss 8e-15
Cw6 n3 vss 8e-15
Cw7 p1 vdd 1.5e-14
Cw8 n1 vdd 15f
Cw9 p2 vdd 1.5e-14
Cw10 n2 vdd 1.5e-14
Cw11 p3 vdd 1.5e-14
Cw12 n3 vdd 1.5e-14
Cw13 p1 n1 1e-14
Cw14 p2 n2 1e-14
Cw15 p3 n3 1e-14
Cw16 p1 tail1 9e-15
Cw17 n1 tail1 9e-15
Cw18 p2 tail2 9e-15
Cw19 n2 tail2 9e-15
Cw20 p3 tail3 9e-15
Cw21 n3 tail3 9e-15
Cw22 p1 p2 3.3e-15
Cw23 n1 n2 3.3e-15
Cw24 p1 n2 4e-15
Cw25 n1 p2 4e-15
Cw26 p1 p3 3.2e-15
Cw27 n1 n3 3.2e-15
Cw28 p1 n3 4.1e-15
Cw29 n1 p3 4.1e-15
Cw30 p2 p3 3.1e-15
Cw31 n2 n3 3.1e-15
Cw32 p2 n3 4.2e-15
Cw33 n2 p3 4.2e-15
Cw34 tref vss 2e-14
Cw35 tref tail1 5e-16
Cw36 vdd vss 8e-14
.ends athring_ring_core
