athring band coverage at the ends of the control range

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode=8 vc=0.9 enable_at=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice
.include $ROOT/benches/pattern.spice

.control
save clk_out div_out

* Each band's record is the longest that it took to settle over the four
* corners, plus 2 to 3 ns.
compose low_stops values 24n 24n 23n 21n 20n 17n 14n 12n 12n 15n 16n 20n 20n 21n 22n 24n
compose high_stops values 18n 17n 15n 12n 13n 15n 15n 17n 17n 19n 20n 20n 20n 20n 20n 20n

* sweep every band at the low end of the control range
alterparam vc=0.5
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam bandcode=$band
  reset
  let stop = low_stops[$band]
  tran 10p $&stop
  wrdata bands_{$band}_low.txt v(clk_out)
  destroy all
end

* and at the high end
alterparam vc=1.3
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam bandcode=$band
  reset
  let stop = high_stops[$band]
  tran 10p $&stop
  wrdata bands_{$band}_high.txt v(clk_out)
  destroy all
end

* run the prescaler at the top of the range
alterparam vc=1.3
alterparam bandcode=15
reset
tran 10p 36n
wrdata prescaler.txt v(clk_out) v(div_out)
.endc

.end
