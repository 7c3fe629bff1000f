athring bias settling from power-down

* supply, and the bench current switched on at 0.2 us with a 10 ns edge, sensed at the pin
vdd vdd 0 {vdd}
ibias vdd ibias_src pulse(0 20u 0.2u 10n 10n 1 2)
rbias vdd ibias_src 100meg
vsense_bias ibias_src ibias 0

* bias, DAC at its largest code, V2I at mid control voltage
xbias ibias 0 vbn vbp vbpc pb vdd 0 athring_bias_mirror
vbit bit_src 0 {vdd}
rbit bit_src bit 200
xdac bit bit bit bit vbp vbpc dac_out vdd 0 athring_band_dac
vctrl vc_src 0 0.9
rctrl vc_src vctrl 1k
xv2i vctrl vbpc v2i_out vdd 0 athring_v2i

* reference current sensed into the tail array, tails parked on the supply
vsense_dac dac_out tref 0
vsense_v2i v2i_out tref 0
ven en 0 {vdd}
xtail tref gline vdd vdd vdd en vdd 0 athring_tail_array
xreg tref gline gline pb vbn vdd 0 athring_tail_regulator

* record twice the 4 us limit, so that the final value is read well after it
.control
save vsense_dac#branch vsense_v2i#branch vsense_bias#branch
tran 2n 8u 0 5n
let reference = vsense_dac#branch + vsense_v2i#branch
let bench = vsense_bias#branch
wrdata settle.txt reference bench
.endc

.end
