athring supply pushing at mid control voltage

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode=8 vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice
.include $ROOT/benches/pattern.spice

* supply before and after its step, 50 mV toward 1.8 V, and up from 1.8 V itself
.csparam supply={vdd}
.csparam stepped={vdd > 1.8001 ? vdd - 0.05 : vdd + 0.05}

.control
save clk_out vdd
foreach band 0 8 15
  alterparam bandcode=$band
  reset

  * step the fixture's DC supply at 45 ns, once the ring has settled from its pattern
  * Reset restores the DC source, so the step is altered in after every reset.
  alter @vdd[pwl] = [ 0 $&supply 45n $&supply 46n $&stepped ]

  * record to 155 ns, the last 50 ns of which must be settled
  tran 10p 155n
  wrdata pushing_{$band}.txt v(clk_out) v(vdd)
  destroy all
end
.endc

.end
