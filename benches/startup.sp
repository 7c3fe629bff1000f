athring start-up by enable

.include $ROOT/spice/athring.spice
.include $ROOT/spice/athring_vco.spice
.include $ROOT/spice/athring_tspc_div16.spice
.param bandcode={band} vc={0.5 + 0.8 * band / 15} enable_at=2n
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bits.spice

* set the ring state at time zero
* The .ic lines can't be dropped between runs, so they hold both states: every
* output at its rest level with stage 3 split by the kick, or, with running=1,
* the running-ring pattern that the frequency decks include.
.include $ROOT/benches/ring_levels.spice
.param running=0 rest=1.4 kick=1m
.ic v(xdut.xvco.p1)={running ? ring_p1 : rest} v(xdut.xvco.n1)={running ? ring_n1 : rest}
.ic v(xdut.xvco.p2)={running ? ring_p2 : rest} v(xdut.xvco.n2)={running ? ring_n2 : rest}
.ic v(xdut.xvco.p3)={running ? ring_p3 : rest + kick/2} v(xdut.xvco.n3)={running ? ring_n3 : rest - kick/2}

.control
save xdut.xvco.p3 xdut.xvco.n3 clk_out en

* find the rest level with EN low
op
let level = v(xdut.xvco.n3)
print level
alterparam rest = $&level
reset

* release the tails and watch the ring grow from the kick
tran 10p 42n
wrdata startup.txt v(en) v(xdut.xvco.p3) v(xdut.xvco.n3) v(clk_out)
destroy all

* run the same band from the running pattern with EN high throughout
alterparam enable_at=0
alterparam running=1
reset
tran 10p 36n
wrdata reference.txt v(xdut.xvco.p3) v(xdut.xvco.n3)
.endc

.end
