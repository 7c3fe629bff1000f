# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures are from the schematic unless an entry says extracted. Figures of sizing trials come from `signoff sim` at the corner named, on the trial's copy of the tree, and are not rerun by CI.

## Ring core

**Ring latched at every current.** The first delay cell drove `outn` from the `inp` transistor, so each stage was non-inverting and the three-stage loop closed with positive feedback. The primary and auxiliary NMOS driven by `inp` and `auxp` now drain into `outp`, so every stage inverts with the plan's straight p-to-p wiring.

**Ring stopped at high tail current.** With regular-Vt input pairs and pfet_01v8 diode loads at L=0.15, the output common mode fell to 0.6 to 0.8 V at 0.8 mA per stage, the tail node fell below 0.1 V at ss_000C_1v71, and oscillation decayed. The pairs are now nfet_01v8_lvt and the loads pfet_01v8_lvt at L=0.35, which lifts the common mode to 1.0 to 1.5 V and leaves the tail at 0.3 V or more.

**Small loads latched at ff_000C_1v89 and decayed at tt.** A trial with 8 um diode loads and 6 um cross-coupled devices latched at the fast corner and lost gain at typical. The loads were kept wide (W=32, cross-coupled 0.75 of that) and the frequency set with load capacitance instead.

**MIM load capacitors widened the corner spread.** A 50 fF MIM capacitor on each output follows the capacitor corner, which runs low exactly where the devices run fast, so ff_000C_1v89 ran 1.36 times typical at the lowest current. Gate-oxide capacitors (nfet_01v8 W=5 L=2) track the device corner instead and bring the fast corner back to about 1.25 times typical.

**Start-up took 19.3 ns in band 0 at ss_100C_1v71, against 20 ns.** The band-0 current charged the 13 tail gates from 0 V for 5 to 6 ns before the tails conducted, and the ring then grew slowly at 0.4 GHz. EN now opens a switch between tref and the tail gates and clamps only the gates, while a 0.85 pF reservoir on tref recharges them at once (18.2 ns). The primary pair was widened to W=32, the auxiliary pair cut to 0.25 of it, and the DAC base raised to 31 uA, for 13.6 ns. Two other trials were dropped: a cross-coupled ratio of 0.85 and an auxiliary ratio of 0.2 both grew faster but lost 15% of frequency at a given current, and tail units at L=0.15 lost 8% at the top band to channel-length modulation.

**NMOS tail gate switch was off at ss_000C_1v71.** With tref at 0.9 V and its body at VSS, the NMOS pass device had no overdrive on a 1.71 V supply, so the tail gates hung 12 mV below tref and crept up over 20 ns. The switch is now a transmission gate.

**Band 15 missed its load margin before drawing.** With the wire estimates raised to 20 fF on each ring node and 10 fF on each tail net, band 15 at 1.3 V ran 1.430 GHz at ss_000C_1v71, and 1.349 GHz with 15 fF more on each ring node, against 1.4 GHz (load_margin bench, with the in-core estimates as parameters). The tail node sat near 0.23 V, so the tails were out of saturation. Tail units of W=20 gave 1.503 and 1.418 GHz. W=15 gave 1.389 GHz with the extra load, and L=0.18 at W=14 lost 8% to channel-length modulation.

**Band 15 fell 14% with the core drawn.** The extracted core carries about 64 fF on each ring node, against the 20 fF estimate: about 41 fF of a stage's own output wiring and device metal, 8 to 9 fF from each gate line it drives, and 10.5 fF from its partner output. Band 15 at 1.3 V fell to 1.226 GHz at ss_000C_1v71 (extracted). The MOS load caps were cut from W=5 L=2 to W=4 L=0.5 (about 85 to 17 fF), since they exist only to set the frequency, and the DAC step was raised from 15 to 16 uA. Band 15 now runs 1.526 GHz there, and 1.439 GHz with 15 fF more on every ring node (extracted, `make margin`).

**Wider tails slowed start-up in band 0.** When EN rises, the tail gates (about 0.6 pF at W=20) share charge with the tref reservoir, and tref fell from 0.66 to 0.50 V at ss_100C_1v71 in band 0. The 31 uA band current then took about 10 ns to restore it, so start-up went from 13.8 to 16.9 ns on the schematic and to 19.95 ns extracted. A reservoir twice as large made it worse (17.8 ns), because it slows the recovery by as much as it shrinks the dip, and half the size changed nothing. The DAC base was raised from 31 to 40 uA, which recharges the gates sooner and adds loop gain in band 0, for 14.3 ns extracted. A base of 46 uA gave 14.9 ns but put band 0 at 0.5 V at ff_100C_1v71 at 0.79 GHz, too near the 0.8 GHz limit.

**No start-up in 20 ns in band 0 at ff_100C_1v71.** At this crossing the low-Vt PMOS loads have a threshold near 0.06 V, and the drain conductances of the four devices on each output make up most of the load conductance. The stage gain fell from 4.2 at ff_000C_1v89 to 3.0, the ring grew with a time constant of 4.4 to 5.2 ns, and full swing came at about 36 ns (schematic). Three trials are recorded: a cross-coupled pair of W=28 and W=30 (30.6 and 26.5 ns extracted, but band 15 lost 15 to 20% at ss_000C_1v71), a DAC base raised by 30% and 50% (no settled swing, and 28.6 ns), and an auxiliary pair cut from 0.25 to 0.2 of the primary (18.8 ns). The last is kept, and the frequency that it gives up is taken back by the smaller load caps. Load devices at L=0.5 were not tried through to the end, because the drawn cell shorts its ring nets at that length.

**No settled period in band 15 at ss_000C_1v71.** The ring's amplitude relaxes over about 30 periods at high tail current, and the period with it, so 12 ns runs started from a 0.25 V pattern never had two spans agree within 0.2%. The start pattern now has 0.4 V of swing about vdd - 0.6 V, and frequency runs last 20 ns.

## Bias, V2I and DAC

**No room for a cascode on the PMOS reference branch.** An NMOS cascode on the mirror copy left it 0.14 V, because vbpc sits at only 0.19 to 0.42 V. The copy now drains straight into vbpc, and the PMOS units read 1 to 6% low at slow corners.

**Mirror copies 7% high.** A 10 kOhm cascode bias resistor left the NMOS mirror 0.19 V of drain voltage. The resistor is now 46 squares, for 0.27 V.

**V2I gate node too low at ss_000C_1v71.** A pfet_01v8 input diode put the mirror gate at 0.47 V, below the low-Vt source at 1.3 V of VCTRL. The mirror devices are now pfet_01v8_lvt.

**DAC switches did not conduct.** Regular PMOS switches barely turn on with their source at a 0.55 V tail reference, and NMOS switches lack gate drive at 0.95 V on a 1.71 V supply. The switches are pfet_01v8_lvt W=2 L=0.35.

**Bias lines settled in 1.07 us.** A 100 kOhm filter was slower than needed. The filter resistors are now 82 kOhm, for 0.64 to 1.1 us to within 1%.

**Bias mirror copy 6.4% low at ss_000C_1v71.** The copy Mn2 drained straight into the PMOS reference branch with 13 mV of Vds above Vdsat, so it carried 18.71 uA in place of 20.00 uA, and every DAC and V2I current followed it (2.2% low at ss_100C_1v71, 4% high at ff_000C_1v89, from the bias_mirror bench on the old netlists). Three attempts are recorded:
1. A low-Vt cascode on the PMOS branch, an NMOS cascode (W=4) on the copy and a one-square cascode resistor left that cascode 62 mV short of saturation at ss_000C_1v71.
2. Cascodes at W=16 with 22 squares of cascode resistor gave 60 mV there, but the input device only 16 to 21 mV at ff_100C_1v71 and at ss_100C_1v71 with low R and C, because its Vdsat rises to 0.22 V when hot.
3. The mirror devices at W=8, their cascodes at W=32, and the PMOS cascode resistor removed, so vbpc comes from the branch's own gate line through low-Vt cascodes (DAC units, DAC base, V2I), whose Vsg sits about 0.3 V under the reference device's. This is the design: the copy is within 0.13% of IBIAS with at least 64 mV of headroom at the four corners and the four crossings. The buffer's tail and its bias device were doubled to keep their currents on the wider vbn unit, which added about 0.8 fF to each ring node.

**Band and tuning currents slower to wake from PD than from IBIAS.** pd_wake reads 3.53 us at ss_100C_1v71 against 3.11 us for bias_settle, because PD pulls the filtered bias lines to their rails and they restart from VDD. It stays inside the 4 us wait.

**A band change settles no faster than the bias filter.** A DAC step from 0111 to 1000 at tt_025C_1v80 (scratch deck with the bias, DAC, V2I and tail array) leaves the reference current 0.8% off 160 ns later, the search's 4-cycle settle, and it creeps to final with the bias filter's time constant of about 0.3 us, because the switching units kick the filtered vbpc line. Every count window still reads the band within a fraction of a band step, and the whole search on transistors (`make search`) shows the bands it picks.

## Clock path

**Duty 57% with a slow mirror.** An L=0.5 mirror load made the rising edge at the pair output lag the falling one. The mirror is at L=0.15.

**Duty sigma 1.4% under mismatch.** The first inverter's output level set the duty. The tail was doubled to 80 uA and R1 halved, which cut sigma to 0.8% with a 0.6 V input. With the ring's real swing of 0.2 to 0.4 V it was 1.5%. The pair is now W=12, limited by the 13 fF it adds to each ring node, and the ring's own duty spread under mismatch (about 0.6%) passes through any DC-coupled buffer.

**Duty 43.6% at ff_000C_1v89 with the ring's own swing.** The single-ended pair held its output at the first inverter's trip point through R1, while the mirror diode sat near vdd - Vsg, so channel-length modulation at L=0.15 drove a DC current through R1, and the 0.2 V swing of the ring at the fast corner turned that into a large duty error. The input stage is now symmetric: matched PMOS current sources on both drains, a self-biased inverter on each, and a weak cross-coupled pair where the two sides recombine. Duty reads 49.6 to 49.8% at the four corners. A slower L=0.5 mirror had pushed the duty to 57 to 67%, and a dummy output inverter on the unused side skewed it by up to 1.7%.

**Band plan fell 4% when the buffer input grew.** The symmetric input stage loads each ring node with about 13 fF against 9 fF, so the DAC step was raised to 15 uA to keep band 15 above 1.42 GHz at 1.1 V at ss_100C_1v71.

**Dummy input stage loaded the ring harder than the buffer.** Without the first inverter, the dummy's open output had a large Miller effect, 9.2 fF against 5.5 fF. The dummy now holds the first inverter and its feedback resistor.

**High-resistance poly feedback resistor.** The buffer's feedback resistor was drawn in res_xhigh_po, which loses its temperature coefficient in ngspice. It is res_high_po_0p35 at L=20, about 20 kOhm.

**Duty sigma 1.34% under mismatch with the core extracted, against an aim of 0.7%.** The 12-sample duty_mismatch run gave 45.55 to 53.58% at 3 sigma, which meets the 45 to 55% limit with only 0.55% to spare. A gate-offset sensitivity run of the buffer alone (5 mV on each gate in turn, mismatch off, driven by a 1.2 GHz sine with the ring's swing) and a 40-device Vgs spread of each size showed where the spread came from: the input pair (0.28% each), the PMOS source bias diode M13 at W=1 L=0.5 (0.37%), the source pair M4 and M5 (0.15 and 0.32%), the bias NMOS M12 (0.19%), and the minimum-size inverters behind the pair (0.1 to 0.3% each). The ring's own differential crossing adds 0.34%. Three trials are recorded, with sigma from 40 seeds of the extracted ring and buffer at 1.29 GHz (decks outside the repository) unless named:
1. M13, M4 and M5 at L=2 (W=4, 16, 16), every inverter after the pair twice as wide. Sigma 0.75% on the bench, and 0.94% in the 12-sample duty run at tt_025C_1v80 (mean 48.8%, 3 sigma 46.0 to 51.6%). This is the design now, for 0.27 mW more across the buffer and its two dummies.
2. As trial 1 with M12 at W=8 and M13 at W=16 L=2. Sigma 0.76%, no gain, and the mean fell to 47.5%.
3. As trial 2 with the inverters three times as wide. Sigma 0.69% on the bench, about 0.85% expected in the duty run, for 0.54 mW more than the first design.
The remaining spread is set by the input pair and the ring, about 0.52% together, so the aim needs either a wider pair, which loads every ring node and costs band 15 its load margin, or a duty-cycle correction loop. The aim stays open in the pending list with the figure of trial 1.

**Buffer stuck high under PD with its inputs parked apart.** Parking pp high and pn low drew 66 uA in each buffer and dummy and left CLK_OUT high, because the stopped ring holds both pair gates at VDD, so the pair joins pp and pn. Both are parked high, and an NMOS footer, off under PD, sits under each pull-down of the cross-coupled pair, so x2p and x2n both rest high without a fight and CLK_OUT is low.

**Duty mean fell to 48.1% at tt_025C_1v80, and duty_mismatch missed.** The bias repair with the buffer's tail doubled moved the mean by -0.43%, the footers by -0.10% and the feedback switches by +0.09%. With the redrawn bus the same 12 seeds then gave a sigma of 1.12% and a 3-sigma bound of 44.36%, against 45%. The seeds' draws land on other devices once the extracted core's devices are ordered differently, so the spread reads 0.7 to 1.5% from one layout or corner to the next. The buffer's second inverters are skewed (M9 W=3.1 against M19 W=1.65), which puts their trip points apart and centres the duty near 50%. With the shielded bus that gave 49.89% at tt_025C_1v80 and 3-sigma bounds of 45.95 to 53.10% over the 12 samples (sigma 1.19%); with the bus the core keeps, 49.91% and 47.12 to 51.73% (sigma 0.77%).

**Dummies loaded the ring 0.9 fF less than the buffer.** The input-load bench showed a dummy input stage 0.53 to 0.91 fF under the buffer's input over the corners, because the dummy lacks the buffer's later stages. Its pair is W=12.5, 0.5 um wider than the buffer's, which brings it within 0.37 fF at every corner.

## Power

**Power aim of 5.0 mW missed.** The whole IP draws 5.46 mW at 1.2 GHz at tt_025C_1v80 (5.35 mW of transistors and 0.11 mW of logic). Three attempts are recorded, each measured by the power bench on a scratch copy:
1. The band DAC with its unused units off (the dump path removed) saved 0.29 mW. A band change from 1000 back to 0111 then left the reference current 2.7% low 160 ns later, against 0.8% for the steering DAC, because the units turning off kick the filtered vbp line. Rejected.
2. Dummy input stages at half their current (every device but the pair halved, the feedback resistors doubled) saved 0.37 mW. The input-load bench then put each dummy 1.1 to 1.9 fF under the buffer's input. Rejected.
3. Dummies at a quarter of their current with the pair widened to W=14.6 matched the buffer within 0.15 fF at tt_025C_1v80 in the running ring and saved 0.54 mW, but missed it by 0.13 to 1.97 fF over the corners, because the pair's gate capacitance follows its current density, which the corners move apart. Rejected.
What is left is the ring's own 3.15 mW, the buffer's 0.77 mW and the logic. The dummies can be lighter only with the same current density in their pair, and the DAC only with a unit switch that does not disturb the bias lines.

**Logic twice the plan's aim.** After CAL_DONE the band search draws 0.11 mW (OpenSTA at the tt Liberty, with activity from Icarus), against an aim of 0.03 mW. It was 0.17 mW before its counter domain was clock-gated. The reference domain's roughly 100 flip-flops still see REF_CLK, and only the search's datapath could be gated further.

## Band search

**Outputs unknown until the first clock edge under co-simulation.** The Icarus bridge sets inputs to 0 before any process waits, so RST_N low at time 0 gave no falling edge. The internal resets are gated with RST_N in combinational logic that evaluates at time 0.

**Behavioural view's search read one cycle late.** Its testbench waited on the reference edge and looked at CAL_DONE before that edge's own updates had landed, so a search that ended on the model's bound of 270 cycles read 271 once the view's band grid came from the model. The testbench now looks 1 ns after each edge, as the band search's own testbench does.

**Behavioural view's grid older than the design.** The grid was last made from the model before the bias repair and the tail regulator, and nothing compared the committed grid with the current model, because model_fit holds only the Python model to the transistors. Against the model run at tt_025C_1v80 on commit fb14e55 every one of its 336 points was off by more than its rounding: band 8 at 0.9 V read 2.9% low, band 15 at 1.3 V 4.0% low and band 0 at 0.5 V 2.1% high, and for 5 of the 21 targets the band nearest the target at 0.9 V was not the model's. The grid is now made from that run, and `make check` ends with `make grid-check`, which fails where the grid and the model run of `signoff run` differ by more than the grid's rounding.

**Behavioural view stopped CLK_OUT low when EN fell.** The view cleared CLK_OUT whenever the ring stopped, but with EN low the transistors leave it at whichever level the ring's last state gives, high or low by corner. The view now keeps the level of its last edge, and PD alone clears it. Its testbench lets EN fall with CLK_OUT high and then raises PD, and failed on the old view.

**PD pulse shorter than a reference cycle.** The reference clock gate and the reset both take PD at once, so a pulse of any length resets the search, and the release is synchronised on the next two edges. The logic bench's sequence for it first waited for a count window after the search had already ended; it now starts its own search.

**Logic power on transistors too slow.** The band search's gate netlist (503 kit cells) ran at about 3.5 core-seconds per simulated ns in ngspice, so a search to CAL_DONE would cost over an hour. The power bench takes the logic from the same gate netlist in OpenSTA at the tt Liberty, with activity from Icarus. Yosys first mapped some gates to the kit's low-power isolation cells, which the stock flow does not use; they are excluded.

**Counter domain clock gate.** Stopping the counter clock on CAL_DONE alone would leave an acknowledge that is still rising or falling frozen high, and the next search would time out in SETTLE. The enable drops only once the handshake has been idle for four reference cycles, and it crosses into the DIV_OUT domain through two flip-flops on the ungated clock ahead of the gate cell.

## Model

**Core table read slow from the running-ring pattern.** At ss_000C_1v71 the EN transmission gate between tref and the tail gates is weak. A run started from the pattern's common mode (vdd - 0.6 V) drops the ring's common mode at start-up, which kicks the tail gates down by about 8 mV, and they recover with a time constant near 4 ns. A short core run then read 0.43% slow at 229 uA, and at 283 uA found no settled periods. Each core run now starts from the pattern moved to the common mode extrapolated from the runs before it, and agrees with a 60 ns run within 0.04%. The transistor benches that start from the fixed pattern (band_steps, kvco) may carry part of that bias at ss_000C_1v71. They were not rerun with a moved pattern.

**Search time one reference cycle short.** The Python search counted the wait for the count's acknowledge as ceil(4 T_div / T_ref) + 3 reference cycles. When DIV_OUT edges land on reference edges (band 8 at exactly 1.6 GHz in a scratch run of the logic bench), the RTL took one cycle more per trial, 270 against 269 cycles in 84 of 126 searches. The count is now floor(4 T_div / T_ref) + 4, the worst case.

**Phase-noise estimate near -77 dBc/Hz, against the -88 dBc/Hz stretch goal.** The tail term dominates (-75.6 dBc/Hz at tt_025C_1v80 with the first filter, against -91.4 for the ring's own). Its largest source is the flicker noise of the tail array's reference diode (36 pA/rtHz of I_ref), then the bias mirror's filter resistor. The bias filter's pole was lowered from about 2 MHz to 0.5 MHz by four times the MIM capacitance (3.9 pF on each line), which gains 1.5 dB and slows the band and tuning currents' settling to 3.1 us at ss_100C_1v71. A pole of 0.25 MHz settles in 4.6 to 4.8 us, outside the search's 4 us wait, and even an ideal filter leaves about -78 dBc/Hz, because the diode and the tail units are past any filter. Reaching -88 needs about 19 times the gate area in the tail array's reference diode and units, which is a change to the drawn core.

## Tail regulator

Figures in this section are from `signoff sim` at the corner named, on the schematic core unless they say extracted, and the sizing trials ran on scratch copies of the cells.

**Loop gain read negative at the amplifier's input.** The first loop probe broke the loop between tref and the amplifier's input and read a DC loop gain of -22 (27 dB with the wrong sign). The replica path closes a second loop through the amplifier alone (a higher gate line lowers V_rep), and its gain of about 2 times the amplifier's gain swamped the probe. The probe now breaks the loop at the amplifier's output, which both paths share, and reads 60 to 68 dB at band 0.

**No phase margin in band 0.** With the loop broken in the right place, band 0 at 0.5 V showed -16 degrees at tt_025C_1v80. The replica path has its own integrator on the gate line and no second pole, so above about 20 MHz it outweighed the main path through the reference device. A 100 kOhm and 0.9 pF filter between the replica and the amplifier (a pole near 2 MHz) took the margin to 70 degrees or more at every corner.

**Pull-down latched the regulator off.** The first pull-down took its cue from the amplifier's mirror node, which also falls whenever the amplifier slews up, so at band 0 and 0.5 V the pull-down held the gate line at 0.54 V against the amplifier. It now takes its cue from vbn, which only falls with IBIAS absent or PD high.

**Regulation error of 8.7 mV.** A mirror of W=4 L=1 under the input pair sat at 0.87 V against a gate line of 0.73 to 0.85 V, and the drain mismatch set the offset. At W=12 L=2 the mirror sits at 0.78 V, and the error is at most 4.0 mV over bands 0 and 15 and the four corners.

**Replica sat 75 to 140 mV below the running tails.** A replica of the balanced stage copies the tail voltage with both inputs at the common mode, while the running ring's tail rides on the higher input. The tails then ran above the reference device's Vds, and band 15 ran at 2.52 GHz at tt against 1.85 GHz before. The replica's load is widened to two and a half times a side's share (W=17.5), which puts V_rep within about 45 mV of the running ring's mean tail voltage in bands 0 and 15 at tt and ss_000C_1v71.

**Regulator never started when IBIAS turned on.** With the gate line at 0 V the replica carries no current, V_rep floats near VDD, tref sits at VDD, and both inputs of the PMOS pair lie above its range, so the settling run held the gate line at 6 mV after 3 us. A 1.2 uA sink from vbn on the replica's output first kept V_rep low enough for the pair to conduct (gate line settled within 0.9 to 2.1 us), but it had to discharge the replica filter's 0.9 pF, and with the pair's body at VDD the input range still ended near 0.9 V, so after PD fell the gate line stayed below 0.14 V for 550 ns and pd_wake_clock gave no clock at any corner. A sink of about 8 uA did no better. The sink is replaced by a small NMOS from the amplifier's tail node to the gate line, gated by tref: it conducts only while tref sits well above the gate line, which happens only when the loop has not started.

**Regulator woke 0.3 us after PD fell.** The amplifier's tail mirrored the filtered vbp line, which PD parks at VDD and which returns through the 0.3 us filter, so the tail current, and with it the gate line, came too late for CLK_OUT to toggle within 500 ns. The amplifier's tail now mirrors the bias mirror's reference branch ahead of its filter (pb).

**Tuning lag 10.2 degrees in band 15 at ss_000C_1v71.** The EN switch's resistance against the tail gates, which sit in deep triode in the held bench, added a pole near 30 MHz behind the gate line. The switch is now W=8 in two fingers, which gives 7.7 degrees (extracted).

**Start-up slower with a kick capacitor.** A 0.18 pF capacitor from EN to the gate line, meant to supply the tail gates' charge when EN rises, loaded the kit gate that drives EN and delayed the tails by about 1.5 ns, so band 0 at ff_100C_1v71 took 16.9 ns against 15.2 ns without it. It was dropped.

**No start-up in 40 ns in band 0 at ss_000C_1v71 (extracted).** When EN rises, the gate line shares its charge with the tail gates and falls by about 0.4 V. Through the 0.8 pF Miller capacitor with a 1.4 kOhm zero resistor, tref fell with it, below V_rep, so the amplifier pulled the gate line further down at its full 80 uA until the DAC's current had lifted tref again, and the ring started only near 20 ns and overshot. The zero resistor is now about 4 kOhm (W=1 L=11), which keeps the fast dip off tref and still leaves a phase margin of at least 65 degrees. Start-up is now at most 12.2 ns at the four corners and 13.9 ns at ff_100C_1v71 (extracted). 20 and 40 kOhm gave faster start-up, but the loop's crossover moved to 200 to 600 MHz with a gain margin under 8 dB.

**Supply pushing missed at the slow corners.** The regulator cut the pushing in band 15 at tt_025C_1v80 from 19 %/V to 5.0 %/V on the schematic core and 6.0 %/V extracted, but band 15 at ss_100C_1v71 still reads 12.6 to 14.2 %/V and at ss_000C_1v71 28 to 54 %/V (extracted, 42.9 %/V in the run named in the README). There the tail node runs at 0.18 to 0.28 V over a period, below the tail units' Vdsat, so the tails work in triode for part of each period and their current follows the supply whatever the gate line does. Three attempts are recorded:
1. The replica load at W=17.5, 21 and 28 (two and a half to four times a side's share): 4.97, 5.26 and 5.64 %/V in band 15 at tt. The best, W=17.5, is kept.
2. Tail units and the reference device twice as wide (W=40 in eight fingers, the replica unit at W=10): 10.6 %/V at ss_100C_1v71 and 11.1 %/V in band 8 at ss_000C_1v71, where band 15 then gave only three rising edges in its 20 ns run. Rejected.
3. The band DAC's unit 19% narrower (unit_w 5.0), to lift the tail node in band 15: 10.0 %/V at ss_100C_1v71 and 27.8 %/V at ss_000C_1v71 (extracted), and 4.8 %/V at tt. Rejected, because it barely moves the slow corners and costs band_high margin.
What is left needs headroom under the pairs at 1.71 V and 0 C, for example a lower-threshold tail device or a stage whose tail node sits higher, which is a change to the delay cell.

**Pushing bench never settled after a supply step.** A 50 mV step inside one run left the frequency drifting by 0.6 %/V over the next 300 ns, because the bias mirror's 0.3 us filters settle the small change of the reference branch's own voltage. The bench now runs each band at the corner's supply and at the stepped supply from the running-ring pattern, 20 ns each, which gives the settled figure at a quarter of the cost.

**Phase noise.** The tail term now includes the regulator's amplifier and the reference device at its new operating point, and the estimate at tt_025C_1v80 is -75.8 dBc/Hz against -75.7 before. No attempt on the tail term's area was made with the regulator in place. Tail units twice as wide were tried for the pushing (recorded above) and rejected there, and the noise estimate was not run on them.

## Layout

**Lone gate contacts broke metal1 minimum area.** The kit's generator puts a contact at both ends of every finger, and the unused ones were lone metal islands (met1.6). Gates are contacted only on the side that the gate line uses, where the generator allows it (L of at least 0.26 um, or one finger). Short multi-finger devices, whose contacts alternate, are strapped on both sides and linked.

**Guard ring corners broke contact and metal1 rules.** Vias on all four sides at full coverage overlapped at the corners (mcon.1, mcon.2, met1.1). The rings use 90% via coverage.

**VDD rail too close to the PMOS ring.** The rail overlapped the side metal of the ring (met1.2). It now overlaps only the ring's top side.

**Metal3 spacing at the shield-track via stacks.** The stacks sat on an input riser. They are placed between the stages and padded.

**Ring ports shorted to vss with narrow load caps.** At W=4 the capacitor's gate via landed on the vss line, and LVS found every ring port shorted. The via sits at a fixed height above that line.

**Metal2 spacing with short load caps.** At L=0.5 the two ties of a load cap came closer than 0.14 um. They are merged into one strap. Auxiliary fingers narrower than about 1.55 um bring the three source and drain straps of a row within 0.14 um of each other, so the auxiliary pair is W=6.4 with 1.6 um fingers, not W=6.

**p and n of a stage differed by 1 to 3 fF.** A vss line ran on one side of the auxiliary row only, the inner halves shared one gate link against two for the outer ones, input risers started at different heights, and the end tracks of the bus had one neighbour. The cell has vss lines on both sides, a link on every half, risers from each row's bottom line to the top track, and a vss shield track below and a vdd shield track above the bus. The six ring nets now agree within 0.2 fF.

**Device cells placed off centre.** Magic places a generated cell by its bounding box, which one-sided gate contacts make asymmetric, and it refuses a second copy of a cell at the same place. Devices are placed by the centre of their diffusion.

**Layout not written whole.** `writeall` tried to write Magic's start-up cell, `(UNNAMED)`. The script deletes that cell first.

**Ring bus gave p and n of a stage different neighbours.** The order p1 n1 p2 n2 p3 n3 between a vss and a vdd shield left n1 to p2 at 5.77 fF against p1 to n2 at 3.66 fF, and p and n of a stage up to 2.2 fF apart. The bus now runs vss p1 n1 vss p2 n2 vss p3 n3 vss at a 1.3 um pitch. A 2.0 um pitch made the core taller and every ring node about 64.1 fF. With the shields, p and n still differed by 0.3 to 0.7 fF, because every row carried outp on its upper strap and the p-side inputs on its upper gate lines, the PMOS rows' long gate lines sat at the row edges, and the output spines crossed only one auxiliary gate line. A table in the script now sets the strap and gate line of each net in each row, both long PMOS gate lines run between the rows, and the spines start below the auxiliary pair. The worst difference is 0.217 fF against the 0.2 fF aim. Extending the bus past the end risers, mirroring single stages, ending the risers at the top shield, and all 48 pair orders and orientations on the bus gave 0.213 to 0.255 fF. The inner halves' gate links run beside the tail spine, which gives inp about 0.19 fF more to its stage's tail than inn. p now carries 0.53 to 0.60 fF more wiring than n in every stage, and the duty mean moved by 0.04% or less. That bus then slowed start-up in band 0 at ff_100C_1v71, the crossing with the least margin, from 19.6 to 22.0 ns against 20 ns (the crossings configuration, with the blocks as they are now), although the core alone started at 15.58 ns at ss_100C_1v71 against 15.44 ns. The ring there barely has loop gain to spare and settles slowly onto a 150 mV swing, so a few fF of extra wiring and p-n coupling on the ring nodes cost far more time than their share of the load. The core keeps its earlier bus until the start-up margin is restored, and the shielded bus stays in the project's history.

**Regulator's gate line and pull-down node shorted to vss.** A vss strap ran across the pull-down's drain strip, and another crossed the pull-down bias device's via. Both sources now rise in metal1 to the ring, with the gate contacts on the bottom side.

**Miller capacitor's plates shorted.** The kit's MIM generator puts the bottom plate's contact column on the right edge, where the tref wire crossed it. The capacitor is drawn without that column, its bottom plate is joined in metal3, and tref reaches the top plate from above.

**Regulator's PMOS ring floated.** Its vdd riser landed on a ring corner, where the ring has no metal1 at 90% via coverage. The riser now sits clear of the corner and of the filter resistor's contacts, which it had shorted to vdd on the way.

**Longer zero resistor hit its neighbours.** At L=12 the zero resistor's ends reached the vdd wiring above the Miller capacitor and the filter resistor below it. It is L=11, centred in the space between them.

## Measurements

**Start-up figure could not fail.** Full swing was taken as 90% of the largest differential in the record's own last 5 ns, so a 1 mV kick that died away, a ring that stopped at 20 mV and a ring still growing at the end of a 30 ns record all returned a time. Full swing is now the settled swing of a run of the same band, control voltage and corner started from the running-ring pattern with EN high, in the same deck. A time is given only where the end of the record is settled (two windows of three periods within 3%), at least 100 times the kick, within 10% of that reference, and CLK_OUT swings below 20% and above 80% of the supply in each of the last three periods. The record runs 40 ns after EN.

**Tail sweep found no settled period at its lowest current.** At 20 uA into the tail reference (80 uA per stage) at ss_100C_1v71, the extracted core runs near 0.25 GHz and was still settling when the 30 ns record ended, so `make sweep` failed. That point lies below band 0 (40 uA), so the sweep now runs from 30 to 360 uA, which spans band 0 at 0.5 V to band 15 at 1.3 V.

**Bench current 3% high.** A 1 MOhm resistor beside the 20 uA source put 20.5 to 20.7 uA into IBIAS. It is 100 MOhm, for 20.007 uA at tt_025C_1v80.

**Periods never agreed within 0.2%.** The first prescaler stage loads alternate clock periods differently, and successive periods differ by about 0.3% at 2.3 GHz. The settling test now compares successive spans of two periods.

**Control-voltage trim divided by zero.** When the secant trim in the duty testbench hit 1.2 GHz exactly, its next pass repeated the same run and divided by a zero frequency difference (mismatch sample 12 at tt). The trim now stops once successive frequencies agree within 1 kHz.

**Band change read at power-up.** The top testbench counted the buffers rising with the supply as a change of BAND[3]. The first 10 ns are ignored.

**Datasheet target ran its run name as a command.** `make datasheet` put RUN_NAME inside double quotes in its recipe, so a name holding backquoted text (`.ci/run`) was run by the shell. On a scratch clone this started a second CI run, which emptied that clone's results before the datasheet could read them. The name now reaches the shell through the environment, and a name with backquotes is written as it stands.

**Wake figure read 16 ns.** A lone CLK_OUT edge about 16 ns after PD falls, from the buffer releasing, counted as toggling rail to rail. The wake measurement now rejects periods longer than twice the settled one, which gives 232 ns at tt_025C_1v80. That lone edge clocks the divider once, while the search is still in its initial wait.

**Search record empty.** The search deck's first run asked ngspice to `linearize 20p`, which takes its step from the transient and read 20p as a vector, so 14 minutes of simulation wrote nothing. The transient now runs with a 20 ps step and a 10 ps ceiling, and `linearize` takes that step.

**Model core run stopped on a time step at ss_100C_1v71.** With the repaired bias and the buffers' power-down switches, the core table's run at 130.8 uA stopped with a time step too small on the ideal source that held EN. EN now comes through a logic driver's 200 Ohm, as in the other benches.

**Whole search at ss_000C_1v71 stopped on a time step.** `make search` on commit 295c057 stopped at 7.33 us, in the second trial, with a time step too small at the body junction of the band DAC's dump device, after the first trial had returned 97 counts against the model's 97.4. The dump device carries only the unselected units' current, which changes at each band step. The run was not repeated in the session, and the dump node's convergence is open.

**BAND read on CAL_DONE's own edge.** BAND and CAL_DONE change on the same reference edge, so reading BAND where CAL_DONE crosses mid-supply could take the band before the final one. It is read a quarter of a reference period later.

**Prescaler read 17 in band 15 at ss_000C_1v71.** With the regulator, band 15 runs at 1.69 GHz there, and the divider's delay put every DIV_OUT edge within 8 ps after a CLK_OUT edge. The first DIV_OUT period, 40 ps longer than 16 input periods while the ring settled from its pattern, then held 17 CLK_OUT edges, although the divider divided by 16. Each DIV_OUT period is now measured in the mean CLK_OUT period inside it and rounded, which reads 16, 16, 16 on the same record and still reads 17 for a divider that swallows an input edge.

**Settling row gave no value in CI.** reg_settle has no band of its own, so signoff ran the regulator deck once without the band parameter, and the deck, which needs it, stopped. The bench is now a command (`benches/regulator.py`) that runs the deck for the row's band, or for bands 0 and 15 where no band is given, and gives the slower settling for the row.

