athring gain in band 15

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode=8 vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice
.include $ROOT/benches/pattern.spice

.control
save clk_out
alterparam bandcode=15
foreach control 0.5 0.7 0.9 1.1 1.3
  alterparam vc=$control
  reset
  tran 10p 20n
  wrdata kvco_{$control}.txt v(clk_out)
  destroy all
end
.endc

.end
