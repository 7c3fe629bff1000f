athring supply pushing at mid control voltage

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode=8 vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice
.include $ROOT/benches/pattern.spice

* the corner's supply, and that supply moved 50 mV toward 1.8 V (up from 1.8 V itself)
.csparam supply={vdd}
.csparam stepped={vdd > 1.8001 ? vdd - 0.05 : vdd + 0.05}

* Each supply gets a run of its own from the running-ring pattern: a step
* inside one run leaves the bias lines' 0.3 us filters settling for over a
* microsecond, while two runs give the settled figure in 20 ns each.
.control
save clk_out vdd

* keep both levels, since every reset evaluates the .csparam lines again with the altered supply
let corner_level = supply
let stepped_level = stepped
foreach band 0 8 15
  alterparam bandcode=$band
  alterparam vdd=$&corner_level
  reset
  tran 10p 20n
  wrdata pushing_{$band}_corner.txt v(clk_out) v(vdd)
  destroy all
  alterparam vdd=$&stepped_level
  reset
  tran 10p 20n
  wrdata pushing_{$band}_stepped.txt v(clk_out) v(vdd)
  destroy all
end
.endc

.end
