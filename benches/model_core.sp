athring ring core frequency against tail reference current

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply, moved by the model bench for its stepped tables, and the ring enabled
* through a logic driver's output resistance
vdd vdd 0 {vdd + @SUPPLY_STEP@}
ven en_src 0 {vdd}
ren en_src en 200

* reference current into tref from a bench source with 100 MOhm
.param iref=100u
iref vdd tref {iref}
rref vdd tref 100meg

* bias mirror for the buffers' vbn
ibias vdd ibias 20u
rbias vdd ibias 100meg
xbias ibias 0 vbn vbp vbpc pb vdd 0 athring_bias_mirror

* drawn core with the VCO's buffer on stage 3 and dummies on stages 1 and 2
xcore p1 n1 p2 n2 p3 n3 tref en pb vbn gline gline vdd 0 athring_ring_core
xbuf p3 n3 vbn 0 clk_out vdd 0 athring_cml2cmos
xdummy1 p1 n1 vbn 0 vdd 0 athring_cml2cmos_input
xdummy2 p2 n2 vbn 0 vdd 0 athring_cml2cmos_input

* route estimates of the VCO
@ROUTES@

* start from the running ring, its common mode moved by cm_shift
* The EN switch leaves the tail gates several ns to recover when the ring's
* common mode jumps at the start (about 4 ns at ss_000C_1v71), which biases a
* short run's frequency low by up to 0.4%. Each run therefore starts at the
* common mode extrapolated from the ends of the runs before it.
.include $ROOT/benches/ring_levels.spice
.param cm_shift=0
.ic v(p1)={ring_p1 + cm_shift} v(n1)={ring_n1 + cm_shift}
.ic v(p2)={ring_p2 + cm_shift} v(n2)={ring_n2 + cm_shift}
.ic v(p3)={ring_p3 + cm_shift} v(n3)={ring_n3 + cm_shift}

.control
save p3 n3

* Currents run upward, so each run lasts @PERIODS@ periods of the one before it
* plus 1 ns, which covers the two skipped periods, the settling and four to
* measure.
set stop = @FIRST_STOP@
set shift = 0
set last = 0
set first = 1
foreach current @CURRENTS@
  alterparam iref=$current
  alterparam cm_shift=$shift
  reset
  tran 10p $stop
  wrdata core_{$current}.txt v(p3) v(n3)

  * time the next run from this one's period
  let ring = v(p3) - v(n3)
  let middle = (v(p3) + v(n3)) / 2
  meas tran span trig ring val=0 rise=3 targ ring val=0 rise=5
  let next = 1n + @PERIODS@ * span / 2
  let late = $stop - span

  * move the next start to this run's final common mode, plus its last step
  meas tran level avg middle from=$&late to=$stop
  if $first eq 1
    let step = 0
  else
    let step = level - $last
  end
  let moved = $shift + level - middle[0] + step
  set stop = "$&next"
  set shift = "$&moved"
  set last = "$&level"
  set first = 0
  destroy all
end
.endc

.end
