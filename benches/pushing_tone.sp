athring supply pushing by a tone on the supply

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode=8 vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice
.include $ROOT/benches/pattern.spice

* tone frequency from the run's parameter, and the record for two whole tone
* periods after the ring has settled from its pattern, or 100 ns at least
.csparam tone={tone}
.csparam supply={vdd}
.csparam stop={20n + max(2 / tone, 100n)}

.control
save clk_out vdd

* add 10 mV peak at the tone to the fixture's DC supply from 20 ns
alter @vdd[sin] = [ $&supply 0.01 $&tone 20n 0 0 ]
tran 10p $&stop
wrdata tone.txt v(clk_out) v(vdd)
.endc

.end
