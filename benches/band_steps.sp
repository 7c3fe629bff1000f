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

* Each band's record is the longest that it took to settle over the four
* corners and the mismatch samples, plus 2 to 3 ns: the top and bottom bands
* settle slowest, the middle ones in about 11 ns.
compose stops values 20n 19n 18n 15n 14n 12n 12n 14n 16n 17n 18n 19n 20n 20n 20n 20n
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam bandcode=$band
  reset
  let stop = stops[$band]
  tran 10p $&stop
  wrdata steps_{$band}.txt v(clk_out)
  destroy all
end
.endc

.end
