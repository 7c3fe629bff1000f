athring tail regulator loop, tuning lag, regulation and settling

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The VCO's blocks as athring_vco places them, with the amplifier's output
* and the gate line joined through the loop probe. 1 Ohm across p and n of
* every stage holds the ring at its DC point: the tails see only the ring's
* common mode, which the resistors leave where it is.
.param band=@BAND@
.param bandcode={band} vc_loop={0.5 + 0.8 * band / 15} loop_run=0 vc=0.9 acvc=0 bias_off=20u
.include $ROOT/benches/bits.spice

* supply, and the 20 uA bench current, which the settling run switches on at 0.2 us
vdd vdd 0 {vdd}
ibias vdd ibias_src pulse({bias_off} 20u 0.2u 10n 10n 1 2)
rbias vdd ibias_src 100meg
vsense_bias ibias_src ibias 0

* control voltage from the loop filter's output resistance, EN and PD from logic drivers
vctrl vc_src 0 {loop_run ? vc_loop : vc} ac {acvc}
rctrl vc_src vctrl 1k
ven en_src 0 {vdd}
ren en_src en 200
vpd pd_src 0 0
rpd pd_src pd 200

* bias and tail reference currents
xbias ibias pd vbn vbp vbpc pb vdd 0 athring_bias_mirror
xdac b0 b1 b2 b3 vbp vbpc tref vdd 0 athring_band_dac
xv2i vctrl vbpc tref vdd 0 athring_v2i

* core, its gate line opened between the amplifier and the line for the probe
xgate pd en 0 0 vdd vdd core_en sky130_fd_sc_hd__and2b_1
xcore p1 n1 p2 n2 p3 n3 tref core_en pb vbn aout gline vdd 0 athring_ring_core
vprobe aout gline dc 0 ac 0
iinj 0 gline dc 0 ac 0

* buffer, dummies and route estimates, as in the VCO
xbuf p3 n3 vbn pd clk_out vdd 0 athring_cml2cmos
xdummy1 p1 n1 vbn pd vdd 0 athring_cml2cmos_input
xdummy2 p2 n2 vbn pd vdd 0 athring_cml2cmos_input
cw_p1 p1 0 5f
cw_n1 n1 0 5f
cw_p2 p2 0 5f
cw_n2 n2 0 5f
cw_p3 p3 0 5f
cw_n3 n3 0 5f
cw_tref tref 0 10f
cw_clk clk_out 0 20f

* stages held at their DC point
rhold1 p1 n1 1
rhold2 p2 n2 1
rhold3 p3 n3 1

.control
* tref against the replica at both ends of the control range
let worst = 0
foreach control 0.5 1.3
  alterparam vc=$control
  reset
  op
  let offset = 1000 * (v(tref) - v(xcore.xreg_vrep))
  echo "VCTRL $control V: tref $&v(tref) V, replica $&v(xcore.xreg_vrep) V, gate line $&v(gline) V, tref less replica $&offset mV"
  if abs(offset) > worst
    let worst = abs(offset)
  end
  destroy all
end
let reg_error_mv = worst
print reg_error_mv

* loop gain by double injection at the band's end of the control range
alterparam loop_run=1
reset
alter vprobe ac=1
ac dec 20 1k 10g
let tv = -v(aout) / v(gline)
alter vprobe ac=0
alter iinj ac=1
ac dec 20 1k 10g
let ti = -i(vprobe) / (i(vprobe) + 1)
let tv_run = ac1.tv
wrdata loop.txt tv_run ti
destroy all

* tail gate voltage against VCTRL at mid range
alter iinj ac=0
alterparam loop_run=0
alterparam vc=0.9
alterparam acvc=1
reset
ac dec 20 1k 1g
let tuning = v(xcore.xtail_tgate) / v(vctrl)
wrdata tuning.txt tuning
destroy all

* gate line after the bench current turns on
alterparam acvc=0
alterparam bias_off=0
reset
tran 2n 8u 0 5n
wrdata settle.txt i(vsense_bias) v(gline)
.endc

.end
