athring start-up by enable

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode={band} vc={0.5 + 0.8 * band / 15} enable_at=2n
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice

* stage 3 outputs 1 mV apart about their rest level
.param rest=1.4
.ic v(xdut.xvco.p3)={rest + 0.5m} v(xdut.xvco.n3)={rest - 0.5m}

.control
save xdut.xvco.p3 xdut.xvco.n3

* find the rest level with EN low
alterparam rest=0
reset
op
let level = v(xdut.xvco.n3)
print level
alterparam rest = $&level
reset

* release the tails and watch the ring grow
tran 4p 30n
wrdata startup.txt v(xdut.xvco.p3) v(xdut.xvco.n3)
.endc

.end
