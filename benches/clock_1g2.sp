athring clock at 1.2 GHz

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode=8 vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice
.include $ROOT/benches/pattern.spice

.control
save clk_out vdd
let target = 1.2e9

* search the band at 0.9 V, as the calibration does, keeping each band's frequency
let measured = vector(16) * 0
let code = 0
foreach bit 8 4 2 1
  let trial = code + $bit
  alterparam bandcode = $&trial
  reset
  tran 10p 12n
  let half = mean(v(vdd)) / 2
  meas tran period trig v(clk_out) val=$&half rise=5 targ v(clk_out) val=$&half rise=7
  let freq = 2 / period
  setplot const
  let freq = tran.freq
  let measured[trial] = freq
  echo trial band $&trial: $&freq Hz
  if freq le target
    let code = trial
  end
  destroy all
end

* keep the nearer of the two bracketing bands, running only a band not yet counted
let best = code
let error = 1e12
let fbest = 0
foreach step 0 1
  let trial = code + $step
  if trial le 15
    if measured[trial] eq 0
      alterparam bandcode = $&trial
      reset
      tran 10p 12n
      let half = mean(v(vdd)) / 2
      meas tran period trig v(clk_out) val=$&half rise=5 targ v(clk_out) val=$&half rise=7
      let freq = 2 / period
      setplot const
      let measured[trial] = tran.freq
      destroy all
    end
    let freq = measured[trial]
    if abs(freq - target) lt error
      let error = abs(freq - target)
      let best = trial
      let fbest = freq
    end
  end
end
alterparam bandcode = $&best
echo band $&best at 0.9 V: $&fbest Hz

* trim the control voltage by the secant method
let v0 = 0.9
let f0 = fbest
let v1 = 1.0
foreach pass 1 2 3
  alterparam vc = $&v1
  reset
  tran 10p 12n
  let half = mean(v(vdd)) / 2
  meas tran period trig v(clk_out) val=$&half rise=5 targ v(clk_out) val=$&half rise=7
  let freq = 2 / period
  setplot const
  let f1 = tran.freq
  echo control $&v1 V: $&f1 Hz
  * stop once the trim has converged, before the secant divides by zero
  if abs(f1 - f0) gt 1e3
    let next = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
    let v0 = v1
    let f0 = f1
    let v1 = next
  end
  destroy all
end

* measure the trimmed clock
alterparam vc = $&v1
reset
tran 10p 20n
wrdata final.txt v(clk_out) i(vdd)
.endc

.end
