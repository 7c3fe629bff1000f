athring ring core start-up by enable

* supply
vdd vdd 0 {vdd}

* reference current into tref from a bench source with a cascode's output
* resistance: the least band-0 (0.5 V) and the greatest band-15 (1.3 V) current
* that the DAC and V2I deliver over the four corners, from the operating point
* of the startup bench
.param iref={band == 0 ? 39u : 360u}
iref vdd tref {iref}
rref vdd tref 100meg

* enable through a logic driver's output resistance
.param enable_at=2n
ven en_src 0 pwl(0 {(enable_at > 0) ? 0 : vdd} {max(enable_at, 1p)} {(enable_at > 0) ? 0 : vdd} {max(enable_at, 1p) + 100p} {vdd})
ren en_src en 200

* drawn core, its ring nodes loaded by a buffer input stage (about 13 fF) and
* the estimated route to it (5 fF), and tref by its route to the DAC and V2I
xcore p1 n1 p2 n2 p3 n3 tref en vbp vbn gline gline vdd 0 athring_ring_core
.include $ROOT/benches/core_bias.spice
cl_p1 p1 0 18f
cl_n1 n1 0 18f
cl_p2 p2 0 18f
cl_n2 n2 0 18f
cl_p3 p3 0 18f
cl_n3 n3 0 18f
cl_tref tref 0 10f

* set the ring state at time zero, as in the startup bench
.include $ROOT/benches/ring_levels.spice
.param running=0 rest=1.4 kick=1m
.ic v(p1)={running ? ring_p1 : rest} v(n1)={running ? ring_n1 : rest}
.ic v(p2)={running ? ring_p2 : rest} v(n2)={running ? ring_n2 : rest}
.ic v(p3)={running ? ring_p3 : rest + kick/2} v(n3)={running ? ring_n3 : rest - kick/2}

.control
save p3 n3 en

* find the rest level with EN low
op
let level = v(n3)
print level
alterparam rest = $&level
reset

* release the tails and watch the ring grow from the kick
tran 10p 42n
wrdata startup.txt v(en) v(p3) v(n3)
destroy all

* run the same band from the running pattern with EN high throughout
alterparam enable_at=0
alterparam running=1
reset
tran 10p 36n
wrdata reference.txt v(p3) v(n3)
.endc

.end
