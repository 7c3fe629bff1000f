* athring bench fixture

* supply, and the 20 uA bench current sensed at the pin
* The source's 100 MOhm output resistance adds under 15 nA at any corner.
vdd vdd 0 {vdd}
ibias vdd ibias_src 20u
rbias vdd ibias_src 100meg
vsense_bias ibias_src ibias 0

* control voltage from the loop filter's output resistance
vctrl vc_src 0 {vc}
rctrl vc_src vctrl 1k

* enable through a logic driver's output resistance
* (decks set vc, and enable_at, the time EN rises, 0 for always high)
ven en_src 0 pwl(0 {(enable_at > 0) ? 0 : vdd} {max(enable_at, 1p)} {(enable_at > 0) ? 0 : vdd} {max(enable_at, 1p) + 100p} {vdd})
ren en_src en 200

* power-down held low by a logic driver
vpd pd_src 0 0
rpd pd_src pd 200

* device under test
xdut vctrl b0 b1 b2 b3 en pd ibias clk_out div_out vdd 0 athring

* estimated load of the pin that takes DIV_OUT
cdiv div_out 0 12f
