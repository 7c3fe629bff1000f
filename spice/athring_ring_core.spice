* athring ring core

.subckt athring_ring_core p1 n1 p2 n2 p3 n3 tref en vdd vss

* three stages, primary from the previous stage and auxiliary from the one before it, swapped
xs1 p3 n3 n2 p2 p1 n1 tail1 vdd vss athring_delay_cell
xs2 p1 n1 n3 p3 p2 n2 tail2 vdd vss athring_delay_cell
xs3 p2 n2 n1 p1 p3 n3 tail3 vdd vss athring_delay_cell

* tails and enable clamp
xtail tref tail1 tail2 tail3 en vdd vss athring_tail_array

.ends athring_ring_core
