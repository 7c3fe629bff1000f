* athring ring core

* The amplifier's output (aout) and the gate line leave the core apart, so that
* the regulator's loop can be broken for its gain probe; the VCO level joins them.
.subckt athring_ring_core p1 n1 p2 n2 p3 n3 tref en vbp vbn aout gline vdd vss

* three stages, primary from the previous stage and auxiliary from the one before it, swapped
xs1 p3 n3 n2 p2 p1 n1 tail1 vdd vss athring_delay_cell
xs2 p1 n1 n3 p3 p2 n2 tail2 vdd vss athring_delay_cell
xs3 p2 n2 n1 p1 p3 n3 tail3 vdd vss athring_delay_cell

* tails and enable clamp, reference device on the gate line
xtail tref gline tail1 tail2 tail3 en vdd vss athring_tail_array

* replica and amplifier that drive the gate line
xreg tref aout gline vbp vbn vdd vss athring_tail_regulator

.ends athring_ring_core
