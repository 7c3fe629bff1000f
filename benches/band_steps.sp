athring band frequencies at mid control voltage

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode=8 vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice
.include $ROOT/benches/pattern.spice

.control
save clk_out
alterparam vc=0.9
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam bandcode=$band
  reset
  tran 10p 20n
  wrdata steps_{$band}.txt v(clk_out)
  destroy all
end
.endc

.end
