athring tail reference current against band and control voltage

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param bandcode=0

* supply, moved by the model bench for its stepped tables, and the 20 uA bench
* current into the bias mirror
vdd vdd 0 {vdd + @SUPPLY_STEP@}
ibias vdd ibias 20u
rbias vdd ibias 100meg
xbias ibias 0 vbn vbp vbpc pb vdd 0 athring_bias_mirror

* band DAC and V2I, each sensed into the tail array's reference diode
.include $ROOT/benches/bits.spice
xdac b0 b1 b2 b3 vbp vbpc dac_out vdd 0 athring_band_dac
vctrl vc_src 0 0.9
rctrl vc_src vctrl 1k
xv2i vctrl vbpc v2i_out vdd 0 athring_v2i
vsense_dac dac_out tref 0
vsense_v2i v2i_out tref 0

* tail array enabled, its tails held at 0.6 V
* The running ring's tail nodes sit near 0.6 V at mid-band (0.8 V at the lowest
* reference current, 0.4 V at the highest). Tail drains don't reach tref, so the
* level only keeps the tail devices in their operating region.
ven en 0 {vdd}
vtail tail 0 0.6
xtail tref gline tail tail tail en vdd 0 athring_tail_array
xreg tref gline gline pb vbn vdd 0 athring_tail_regulator

.control
save vsense_dac#branch vsense_v2i#branch tref
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam bandcode=$band
  reset
  dc vctrl 0.4 1.4 @VCTRL_STEP@
  wrdata iref_{$band}.txt vsense_dac#branch vsense_v2i#branch v(tref)
  destroy all
end
.endc

.end
