athring bias mirror headroom and copy

* supply, and the 20 uA bench current sensed at the pin
vdd vdd 0 {vdd}
ibias vdd ibias_src 20u
rbias vdd ibias_src 100meg
vsense_bias ibias_src ibias 0

* bias with power-down low, loaded as in the VCO: DAC at its largest code, V2I at mid control voltage
xbias ibias 0 vbn vbp vbpc pb vdd 0 athring_bias_mirror
vbit bit_src 0 {vdd}
rbit bit_src bit 200
xdac bit bit bit bit vbp vbpc tref vdd 0 athring_band_dac
vctrl vc_src 0 0.9
rctrl vc_src vctrl 1k
xv2i vctrl vbpc tref vdd 0 athring_v2i
ven en 0 {vdd}
xtail tref gline vdd vdd vdd en vdd 0 athring_tail_array
xreg tref gline gline pb vbn vdd 0 athring_tail_regulator

.control
op

* copy error of the PMOS reference branch against the bench current
let bench = i(vsense_bias)
let copy = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let signed_pct = 100 * (copy / bench - 1)
echo "copy $&copy A against $&bench A, $&signed_pct %"
let copy_err_pct = abs(signed_pct)
print copy_err_pct

* Vds above Vdsat of each mirror device
let mn1 = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let mn1c = @m.xbias.xmn1c.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn1c.msky130_fd_pr__nfet_01v8[vdsat]
let mn2 = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let mn2c = @m.xbias.xmn2c.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn2c.msky130_fd_pr__nfet_01v8[vdsat]
let mp1 = abs(@m.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let mp1c = abs(@m.xbias.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin mn1 $&mn1 mn1c $&mn1c mn2 $&mn2 mn2c $&mn2c mp1 $&mp1 mp1c $&mp1c V"
print v(ibias) v(vbn) v(xbias.n1) v(xbias.n2) v(vbp) v(vbpc) v(tref)
let least = mn1
if mn1c < least
  let least = mn1c
end
if mn2 < least
  let least = mn2
end
if mn2c < least
  let least = mn2c
end
if mp1 < least
  let least = mp1
end
if mp1c < least
  let least = mp1c
end
let headroom_mv = 1000 * least
print headroom_mv

* DAC and V2I current sources for reference
let dac_mu = abs(@m.xdac.xu0.xmu.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xu0.xmu.msky130_fd_pr__pfet_01v8[vdsat])
let v2i_mp2 = abs(@m.xv2i.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xv2i.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin DAC unit $&dac_mu V2I output $&v2i_mp2 V"
.endc

.end
