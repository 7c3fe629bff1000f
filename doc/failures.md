# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures are from the schematic.

## Ring core

**Ring latched at every current.** The first delay cell drove `outn` from the `inp` transistor, so each stage was non-inverting and the three-stage loop closed with positive feedback. The primary and auxiliary NMOS driven by `inp` and `auxp` now drain into `outp`, so every stage inverts with the plan's straight p-to-p wiring.

**Ring stopped at high tail current.** With regular-Vt input pairs and pfet_01v8 diode loads at L=0.15, the output common mode fell to 0.6 to 0.8 V at 0.8 mA per stage, the tail node fell below 0.1 V at ss_000C_1v71, and oscillation decayed. The pairs are now nfet_01v8_lvt and the loads pfet_01v8_lvt at L=0.35, which lifts the common mode to 1.0 to 1.5 V and leaves the tail at 0.3 V or more.

**Small loads latched at ff_000C_1v89 and decayed at tt.** A trial with 8 um diode loads and 6 um cross-coupled devices latched at the fast corner and lost gain at typical. The loads were kept wide (W=32, cross-coupled 0.75 of that) and the frequency set with load capacitance instead.

**MIM load capacitors widened the corner spread.** A 50 fF MIM capacitor on each output follows the capacitor corner, which runs low exactly where the devices run fast, so ff_000C_1v89 ran 1.36 times typical at the lowest current. Gate-oxide capacitors (nfet_01v8 W=5 L=2) track the device corner instead and bring the fast corner back to about 1.25 times typical.

**Start-up took 19.3 ns in band 0 at ss_100C_1v71, against 20 ns.** The band-0 current charged the 13 tail gates from 0 V for 5 to 6 ns before the tails conducted, and the ring then grew slowly at 0.4 GHz. EN now opens a switch between tref and the tail gates and clamps only the gates, while a 0.85 pF reservoir on tref recharges them at once (18.2 ns). The primary pair was widened to W=32, the auxiliary pair cut to 0.25 of it, and the DAC base raised to 31 uA, for 13.6 ns. Two other trials were dropped: a cross-coupled ratio of 0.85 and an auxiliary ratio of 0.2 both grew faster but lost 15% of frequency at a given current, and tail units at L=0.15 lost 8% at the top band to channel-length modulation.

**NMOS tail gate switch was off at ss_000C_1v71.** With tref at 0.9 V and its body at VSS, the NMOS pass device had no overdrive on a 1.71 V supply, so the tail gates hung 12 mV below tref and crept up over 20 ns. The switch is now a transmission gate.

**No settled period in band 15 at ss_000C_1v71.** The ring's amplitude relaxes over about 30 periods at high tail current, and the period with it, so 12 ns runs started from a 0.25 V pattern never had two spans agree within 0.2%. The start pattern now has 0.4 V of swing about vdd - 0.6 V, and frequency runs last 20 ns.

## Bias, V2I and DAC

**No room for a cascode on the PMOS reference branch.** An NMOS cascode on the mirror copy left it 0.14 V, because vbpc sits at only 0.19 to 0.42 V. The copy now drains straight into vbpc, and the PMOS units read 1 to 6% low at slow corners.

**Mirror copies 7% high.** A 10 kOhm cascode bias resistor left the NMOS mirror 0.19 V of drain voltage. The resistor is now 46 squares, for 0.27 V.

**V2I gate node too low at ss_000C_1v71.** A pfet_01v8 input diode put the mirror gate at 0.47 V, below the low-Vt source at 1.3 V of VCTRL. The mirror devices are now pfet_01v8_lvt.

**DAC switches did not conduct.** Regular PMOS switches barely turn on with their source at a 0.55 V tail reference, and NMOS switches lack gate drive at 0.95 V on a 1.71 V supply. The switches are pfet_01v8_lvt W=2 L=0.35.

**Bias lines settled in 1.07 us.** A 100 kOhm filter was slower than needed. The filter resistors are now 82 kOhm, for 0.64 to 1.1 us to within 1%.

## Clock path

**Duty 57% with a slow mirror.** An L=0.5 mirror load made the rising edge at the pair output lag the falling one. The mirror is at L=0.15.

**Duty sigma 1.4% under mismatch.** The first inverter's output level set the duty. The tail was doubled to 80 uA and R1 halved, which cut sigma to 0.8% with a 0.6 V input. With the ring's real swing of 0.2 to 0.4 V it was 1.5%. The pair is now W=12, limited by the 13 fF it adds to each ring node, and the ring's own duty spread under mismatch (about 0.6%) passes through any DC-coupled buffer.

**Duty 43.6% at ff_000C_1v89 with the ring's own swing.** The single-ended pair held its output at the first inverter's trip point through R1, while the mirror diode sat near vdd - Vsg, so channel-length modulation at L=0.15 drove a DC current through R1, and the 0.2 V swing of the ring at the fast corner turned that into a large duty error. The input stage is now symmetric: matched PMOS current sources on both drains, a self-biased inverter on each, and a weak cross-coupled pair where the two sides recombine. Duty reads 49.6 to 49.8% at the four corners. A slower L=0.5 mirror had pushed the duty to 57 to 67%, and a dummy output inverter on the unused side skewed it by up to 1.7%.

**Band plan fell 4% when the buffer input grew.** The symmetric input stage loads each ring node with about 13 fF against 9 fF, so the DAC step was raised to 15 uA to keep band 15 above 1.42 GHz at 1.1 V at ss_100C_1v71.

**Dummy input stage loaded the ring harder than the buffer.** Without the first inverter, the dummy's open output had a large Miller effect, 9.2 fF against 5.5 fF. The dummy now holds the first inverter and its feedback resistor.

**High-resistance poly feedback resistor.** The buffer's feedback resistor was drawn in res_xhigh_po, which loses its temperature coefficient in ngspice. It is res_high_po_0p35 at L=20, about 20 kOhm.

## Band search

**Outputs unknown until the first clock edge under co-simulation.** The Icarus bridge sets inputs to 0 before any process waits, so RST_N low at time 0 gave no falling edge. The internal resets are gated with RST_N in combinational logic that evaluates at time 0.

## Measurements

**Periods never agreed within 0.2%.** The first prescaler stage loads alternate clock periods differently, and successive periods differ by about 0.3% at 2.3 GHz. The settling test now compares successive spans of two periods.

**Control-voltage trim divided by zero.** When the secant trim in the duty testbench hit 1.2 GHz exactly, its next pass repeated the same run and divided by a zero frequency difference (mismatch sample 12 at tt). The trim now stops once successive frequencies agree within 1 kHz.

**Band change read at power-up.** The top testbench counted the buffers rising with the supply as a change of BAND[3]. The first 10 ns are ignored.
