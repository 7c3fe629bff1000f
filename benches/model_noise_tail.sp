athring tail current noise at the 1.2 GHz operating point

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param bandcode=@BAND@

* supply, and the 20 uA bench current into the bias mirror
vdd vdd 0 {vdd}
ibias vdd ibias 20u
rbias vdd ibias 100meg
xbias ibias 0 vbn vbp vbpc pb vdd 0 athring_bias_mirror

* band DAC and V2I, sensed together into the tail array's reference diode
.include $ROOT/benches/bits.spice
xdac b0 b1 b2 b3 vbp vbpc reference vdd 0 athring_band_dac
vctrl vc_src 0 dc @VCTRL@ ac 1
rctrl vc_src vctrl 1k
xv2i vctrl vbpc reference vdd 0 athring_v2i
vsense_reference reference tref 0

* tail array enabled, its three tails held at 0.6 V and sensed together
* Stage 3's tail sits at 0.53 V at its crossing at 1.2 GHz (tt_025C_1v80), and
* 0.45 to 0.7 V moves the tails' noise by under 5%, so the reference bench's
* level is kept.
ven en 0 {vdd}
vtail tail_level 0 0.6
vsense_tail tail_level tails 0
xtail tref gline tails tails tails en vdd 0 athring_tail_array
xreg tref gline gline pb vbn vdd 0 athring_tail_regulator

* route estimate of the VCO
@ROUTES@

* current probes for .noise, which reads only a voltage
hreference reference_noise 0 vsense_reference 1
htail tail_noise 0 vsense_tail 1

.control
* Values go to their own file, where ngspice's notes on stderr can't split a line.
op
print i(vsense_reference) i(vsense_tail) v(tref) > noise_tail.txt

* list every device at the offset, into tref, then summed over the tails
noise v(reference_noise) vctrl lin 1 @OFFSET@ @OFFSET@ 1
echo section reference >> noise_tail.txt
print all >> noise_tail.txt
noise v(tail_noise) vctrl lin 1 @OFFSET@ @OFFSET@ 1
echo section tail >> noise_tail.txt
print all >> noise_tail.txt
.endc

.end
