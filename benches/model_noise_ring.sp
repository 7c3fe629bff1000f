athring delay cell noise at its crossing point

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param iref=@IREF@

* supply, ring enabled, reference current of the operating point into tref
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd tref {iref}
rref vdd tref 100meg

* bias mirror for the buffers' vbn
ibias vdd ibias 20u
rbias vdd ibias 100meg
xbias ibias 0 vbn vbp vbpc pb vdd 0 athring_bias_mirror

* Stage 3 is the cell under test. Stages 1 and 2 are held at the crossing
* level, which breaks the ring and sets all four inputs of stage 3 there,
* while stage 3 keeps its tail, its wiring and the inputs it drives.
vcrossing crossing 0 dc {vdd-0.6} ac 1
vhold_p1 crossing p1 0
vhold_n1 crossing n1 0
vhold_p2 crossing p2 0
vhold_n2 crossing n2 0

* drawn core with the VCO's buffer on stage 3 and dummies on stages 1 and 2
xcore p1 n1 p2 n2 p3 n3 tref en pb vbn gline gline vdd 0 athring_ring_core
xbuf p3 n3 vbn 0 clk_out vdd 0 athring_cml2cmos
xdummy1 p1 n1 vbn 0 vdd 0 athring_cml2cmos_input
xdummy2 p2 n2 vbn 0 vdd 0 athring_cml2cmos_input

* route estimates of the VCO
@ROUTES@

.control
* move the held level onto the cell's own balanced output level
foreach pass 1 2 3 4 5
  op
  let level = (v(p3) + v(n3)) / 2
  alter vcrossing dc = $&level
  destroy all
end
op
print v(p3) v(n3) v(crossing) > noise_ring_op.txt

* differential output noise, integrated over a band that holds the cell's bandwidth
noise v(p3, n3) vcrossing dec @POINTS@ @LOW@ @HIGH@
print onoise_total >> noise_ring_op.txt
setplot noise1
wrdata noise_ring.txt onoise_spectrum
.endc

.end
