# athring

athring is a self-calibrating differential ring VCO for the clock PLL of an accelerator die, in SKY130 at 1.8 V. It covers 0.8 to 1.4 GHz in 16 bands. A start-up band search picks the band whose frequency at 0.9 V of control voltage is nearest the target, so that the PLL settles with its control voltage mid-range.

The oscillator is a three-stage multiple-pass ring. Each stage takes its primary input from the stage before it and an auxiliary, inverted input from the stage before that, and has a cross-coupled PMOS regenerative load beside diode loads, as in Section II of the multiple-pass ring VCO paper. The tail current of each stage is four times a reference current, which is the sum of a band current from a 4-bit binary-weighted DAC and a tuning current from a control-voltage-to-current converter (V2I). Both are referenced to a 20 uA bench current through a cascode bias mirror, which removes most of the process spread of a free-running ring. A replica regulator drives the tails' common gate line so that the reference device carries the reference current at the tail voltage of a replica stage. The tails then follow the supply far less than a reference diode would let them, which cuts the supply pushing from about 20 %/V to 6 %/V or less in the typical and fast corners.

```
IBIAS 20 uA -> bias_mirror --vbp/vbpc (RC filtered)--> band_dac, v2i
                           --pb (unfiltered)--> tail_regulator
                           --vbn--> cml2cmos and its two dummy input stages, tail_regulator
VCTRL ---------------------------------> v2i ------+ tuning current
BAND[3:0] (kit buffers) -------------> band_dac ---+ band current
                                                   v tref
        ring_core (drawn): tail_regulator: replica stage at a quarter tail unit, amplifier -> gate line
                           tail_array: reference device on the gate line, 3 tails of 4 units, EN gate switch
                           3 x delay_cell, primary and auxiliary inputs
        stage 3 -> cml2cmos -> CLK_OUT -> tspc_div16 -> DIV_OUT
        stages 1, 2 -> dummy cml2cmos input stages
PD -------> every block (bias off, tails clamped, buffer and divider held, logic in reset)
DIV_OUT, REF_CLK, RST_N, EN, TARGET, BAND_OVR -> band_search -> BAND, CAL_BUSY, CAL_DONE, CAL_FAIL
```

Every cell name carries the prefix `athring_` (athring_delay_cell and so on), so that the IP's cells can't clash with others on the die. The diagram drops it.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one supply for analog and logic |
| IBIAS | input | 20 uA bench current into the bias mirror. The band and tuning currents settle within 1% in 3.2 us of IBIAS turning on, inside the search's 4 us initial wait, so IBIAS and EN may rise together. Removing IBIAS alone does not power the IP down: use PD |
| PD | input | High powers the whole IP down to leakage, whatever the other inputs do (see Power-down below). Falling acts as a power-up: the bias settles within the search's 4 us initial wait, and with EN high a search starts |
| VCTRL | input | Control voltage, 0.5 to 1.3 V, from the PLL loop filter |
| EN | input | High releases the tails. Low stops the ring with its outputs equal, while bias, DAC and V2I stay settled. CLK_OUT then stops high or low, depending on the ring's last state, and DIV_OUT keeps its level. Use PD where CLK_OUT must stop low |
| RST_N | input | Asynchronous assert, synchronised release |
| REF_CLK | input | 25 MHz reference |
| TARGET[5:0] | input | Target frequency in reference multiples, f = TARGET x 25 MHz (34 to 54 for 0.85 to 1.35 GHz) |
| BAND_OVR, BAND_SET[3:0] | input | BAND_OVR high aborts any search and applies BAND_SET |
| CLK_OUT | output | CMOS clock at the VCO frequency |
| DIV_OUT | output | CLK_OUT divided by 16 |
| BAND[3:0] | output | Band in use |
| CAL_BUSY | output | Search running. The PLL must hold VCTRL at 0.9 V while it is high, within 10 mV of 0.9 V from 4 us after it rises |
| CAL_DONE, CAL_FAIL | output | Search finished, or stopped because no count returned |

A search starts when RST_N is released with EN high, when EN rises, when BAND_OVR falls, or when TARGET changes. It waits 100 reference cycles (4 us) with BAND at 1000, for VCTRL and the filtered bias lines to settle, then runs four successive-approximation trials of 32 reference cycles each and counts the bracketing bands where needed. It keeps the band whose count is nearest 2 x TARGET, and raises CAL_DONE within 12.4 us of reset release at every corner (the model's worst over every count phase). The RTL's own bound, with every reply at its 16-cycle limit, is 355 reference cycles (14.2 us). Release VCTRL to the loop once CAL_DONE rises. The band is chosen for the temperature and supply at the time of the search, and holds until the next search. The bands move with temperature: band 8 at 0.9 V runs at 1.311 GHz at ss_000C_1v71 and at 1.220 GHz at ss_100C_1v71, about 7% apart (pushing bench, in the .ci/run on commit ab1ea62). At the slow corners a band chosen cold can therefore need VCTRL above 1.3 V once the die is hot, and a band chosen hot can stay above its target once the die is cold, whatever VCTRL does. Start a new search (EN low, then high) after a large change of temperature, such as the die's warming from a cold start to full load. Outside a search the counter domain's clock is stopped at a kit clock gate, so after CAL_DONE only the reference domain toggles.

### Power-down

PD high opens the bench current's path inside the bias mirror and sinks IBIAS to VSS, pulls every bias line to its off rail, which turns the tail regulator off and lets its weak pull-down hold the gate line at VSS, clamps the tails as EN low does, opens the feedback of the buffer's and dummies' self-biased inverters with their inputs parked at a rail, holds the divider with CLK_OUT and DIV_OUT low, stops REF_CLK at a kit clock gate, and holds the band search in reset with CAL_BUSY, CAL_DONE and CAL_FAIL low. PD may rise and fall at any time. Falling acts as a power-up, so a search started by it waits out the bias settling in its 4 us initial wait.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. `signoff` runs the benches at the corners of the specification and holds each figure to its limit. For the drawn core it also runs DRC, LVS and the extraction that the other benches simulate. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items, which CI prints.

Run `make build` first, because every bench reads the built netlists and the drawn core. Then run one bench at one corner while you work:

    make build
    signoff sim signoff/athring.toml kvco --corner tt_025C_1v80

`signoff sim` prints every figure of the bench and leaves each run's deck, log and waveforms in `build/signoff/athring.sim.BENCH/spec/BENCH/CORNER/` (or under the folder that `--out DIR` names). `signoff run signoff/athring.toml` runs every bench at every corner, and leaves its runs in `build/signoff/athring/spec/BENCH/CORNER/`, with `values.csv`, `table.md` and `report.json` beside them.

| Command | What it does |
|---|---|
| `make build` | netlists the leaf cells, assembles the ring core's schematic, draws the ring core in Magic (`build/layout/athring_ring_core.gds`), compiles the band search for co-simulation and synthesises its gate netlist for the power bench |
| `make sim` | runs the whole circuit with its logic at tt_025C_1v80: the band search's first trial on transistors (about 15 minutes), then the override and the hand-over to band 1000, printing their figures |
| `make search` | the whole band search on transistors at 25 MHz for TARGET 48, from reset to CAL_DONE, at the four corners in parallel (about 2 hours, one core each), into `build/search/` |
| `make check` | builds from source, runs the tests and the schematic writer's check, then `signoff run` on each configuration in `signoff/`, then `make grid-check` |
| `make model` | the model bench at the four corners |
| `make logic` | the band search in Icarus against the behavioural VCO, with the reset test and the behavioural view |
| `make logic-tables RUN_NAME='...'` | remakes the logic bench's band tables and the behavioural view's grid from the model runs under `build/signoff`, naming the model run in the grid's header |
| `make grid-check` | compares the behavioural view's grid with the model run at tt_025C_1v80 in `build/signoff/athring`, and fails where they differ by more than the grid's rounding |
| `make flow` | the band search through the OpenROAD flow to a routed layout, in `build/flow` |
| `make schematics` | rewrites the band DAC's three schematics from `xschem/band_dac_cells.py`; `make schematics-check` fails if the committed ones differ |
| `make datasheet RUN_NAME='...'` | writes `doc/datasheet.md`, its plots in `doc/plots/`, and the README's results and bench tables, from the runs under `build/signoff` |
| `make margin` | band 15 with 15 fF more on every ring node, at every corner |
| `make crossings` | each block's shortest bench at the four crossing corners, from a configuration written into `build/crossings/` |
| `make sweep` | ring core frequency against tail current at three corners, and its plot `doc/tail_sweep.png` |
| `make pushing-tone` | band 8 at tt_025C_1v80 with a 10 mV supply tone at 1, 10 and 100 MHz, and the frequency deviation it gives (about 18 core-minutes), into `build/pushing_tone/` |
| `make layout-png` | the picture of the drawn core, `doc/athring_ring_core.png` |
| `.ci/run` | installs what CI needs and runs `make check` |

The plots are drawn with Debian's Python and matplotlib, which `make` installs with apt if they are missing.

### Benches

<!-- benches begin -->
| Bench | Deck | What it measures | Rows | Time at tt |
|---|---|---|---|---|
| bands | `benches/bands.sp` | 16 bands at 0.5 and 1.3 V, and the prescaler in band 15 | band_low, band_high, band_overlap, prescaler_band15 | 416 s |
| band_steps | `benches/band_steps.sp` | 16 bands at 0.9 V | band_monotonic, band_monotonic_mismatch | 222 s |
| kvco | `benches/kvco.sp` | band 15 from 0.5 to 1.3 V by 0.2 V | kvco_band15 | 73 s |
| startup | `benches/startup.sp` | start-up by EN from equal outputs 1 mV apart, bands 0 and 15 | startup_time, startup_latch, startup_aim, startup_time_fast_hot, startup_latch_fast_hot, startup_aim_fast_hot | 91 s |
| duty | `benches/clock_1g2.sp` | band search and VCTRL trim to 1.2 GHz, then CLK_OUT duty | duty, duty_mismatch, duty_sigma | 76 s |
| power | `benches/power.py` | the same run with each block's supply split, plus the band search after CAL_DONE from its gate netlist | power, power_aim | 77 s |
| top | `benches/top.sp` | the whole IP with the band search in co-simulation | main_typical, main, main_band | 286 s |
| search | `benches/search.sp` | the band search's first trial on transistors, with a 100 MHz reference | search_count | 994 s |
| input_load | `benches/input_load.sp` | input load of the buffer and of a dummy at 1.2 GHz | dummy_load | 2 s |
| bus | `scripts/bus_couplings.py` | p and n couplings of each stage in the extracted core | bus_symmetry | 0 s |
| bias_mirror | `benches/bias_mirror.sp` | the bias mirror's copy and headroom at its operating point | bias_copy, bias_headroom | 1 s |
| pd_current | `benches/pd_current.sp` | supply current with PD high, REF_CLK running into the band search | pd_current | 50 s |
| pd_wake | `benches/pd_wake.sp` | band and tuning current after PD falls, EN low | pd_wake | 2 s |
| pd_wake_clock | `benches/pd_wake_clock.sp` | CLK_OUT after PD falls with EN high | pd_wake_clock, pd_wake_latch | 168 s |
| bias_settle | `benches/bias_settle.sp` | band and tuning current after IBIAS turns on | bias_settle | 2 s |
| model | `benches/model.py` | block tables, the model, the calibration on 21 targets, the model fit | cal_targets, cal_vctrl_low, cal_vctrl_high, cal_time, model_fit, phase_noise | 273 s |
| logic | `benches/logic.py` | the band search in Icarus, its sequences and reset test | logic_bench, logic_reset | 5 s |
| flow | `flow/run.sh` | the band search through the OpenROAD flow | flow_setup, flow_hold, flow_route, flow_derate | 158 s |
| core_startup | `benches/core_startup.sp` | start-up of the drawn core alone, bands 0 and 15 | core_startup | 92 s |
| regulator | `benches/regulator.py` | the tail regulator's loop gain, tuning lag, error and settling, with the ring held at its DC point | reg_phase_margin, reg_settle, tuning_lag, reg_error, reg_error_fast_hot | 39 s |
| pushing | `benches/pushing.sp` | bands 0, 8 and 15 at 0.9 V, at the corner's supply and 50 mV toward 1.8 V | supply_pushing | 75 s |
<!-- benches end -->

The drawn core, while you work on it:

| Command | What it does |
|---|---|
| `make layout` | runs `layout/athring_ring_core.tcl` in Magic |
| `signoff run signoff/athring_ring_core.toml --only drc,lvs,pex` | DRC, LVS and extraction of the core, in under a minute |
| `signoff extract signoff/athring_ring_core.toml athring_ring_core` | writes the extracted netlist to `build/extracted/athring_ring_core.spice` in seconds |

The schematics open in the xschem GUI with `xschem --rcfile xschem/xschemrc xschem/athring_delay_cell.sch`.

### Placing a target

The model answers the integrator's question of which band a target lands in and where VCTRL will settle, from the tables of a model run at that corner:

    python3 -m athring.model --corner ss_100C_1v71 --target 1.2

It prints every band that the search can pick over the count phases, each with its final VCTRL. `--run DIR` names the model run to read, `--logic-table` prints the band frequencies at 0.9 V, and `--grid` prints f(band, VCTRL) over 0.4 to 1.4 V. A corner that is not in the specification, a target outside 0.85 to 1.35 GHz or off the 25 MHz grid, and a missing or garbled table stop it with an error.

### Behavioural view

`rtl/athring_behavioural.sv` is a simulation model of the whole IP for your PLL testbench, and is never synthesised. Module `athring` has the IP's ports except VDD and VSS. IBIAS (in amperes) and VCTRL are real inputs. The bias is taken as settled 3.2 us after IBIAS rises above 10 uA with PD low. The ring runs while EN is high and the bias is settled, and starts 20 ns after both hold. PD high stops the ring with CLK_OUT and DIV_OUT low and holds the band search in reset. CLK_OUT follows the band grid of `rtl/athring_behavioural_grid.svh`, interpolated linearly in VCTRL, and DIV_OUT is CLK_OUT divided by 16. When EN falls, CLK_OUT stops at the level of its last edge, high or low, and DIV_OUT keeps its level. The band search inside is the synthesised RTL. Its two clock gates are kit cells (sky130_fd_sc_hd__dlclkp_1), so compile it with the kit's functional models and your own testbench: `iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -I rtl -l $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v -l $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v rtl/athring_behavioural.sv rtl/athring_band_search.sv`. The grid is the model's at tt_025C_1v80, from `python3 -m athring.model --corner tt_025C_1v80 --grid`, and its header names the model run. `make check` fails if it differs from the model run that `signoff run` makes at that corner by more than its rounding.

## Results

<!-- results begin -->
Figures from the .ci/run on a clean clone of commit ab1ea62.

`signoff/athring.toml` ended SIGNOFF OPEN.

| Row | Limit | Figure | Where | Source | State |
|---|---|---|---|---|---|
| band_low | at most 0.8 GHz | 0.61 GHz | ff_000C_1v89 | extracted core | met |
| band_high | at least 1.4 GHz | 1.627 GHz | ss_100C_1v71 | extracted core | met |
| band_overlap | at least 10 % | 62.9 % | ss_100C_1v71 | extracted core | met |
| band_monotonic | at least 0 % | 2.156 % | ss_000C_1v71 | extracted core | met |
| band_monotonic_mismatch | at least 0 % | 2.568 % | tt_025C_1v80, 3sigma of 12 samples | extracted core | met |
| kvco_band15 | at most 1.2 GHz/V | 0.3145 GHz/V | ff_000C_1v89 | extracted core | met |
| startup_time | at most 20 ns | 12.28 ns | ss_000C_1v71 band=0 | extracted core | met |
| startup_latch | at most 0 | 0 | tt_025C_1v80 band=0 | extracted core | met |
| cal_targets | at least 21 | 21 | tt_025C_1v80 | model | met |
| cal_vctrl_low | at least 0.7 V | 0.759 V | ss_000C_1v71 | model | met |
| cal_vctrl_high | at most 1.1 V | 1.045 V | ss_000C_1v71 | model | met |
| cal_time | at most 20 us | 12.4 us | ff_000C_1v89 | model | met |
| model_fit | at most 3 % | 0.06348 % | ss_000C_1v71 | model against transistors | met |
| phase_noise | at most -88 dBc/Hz | -74.73 dBc/Hz | ff_000C_1v89 | model | missed (stretch, gates nothing) |
| duty | 45 to 55 % | 49.91 to 50.58 % | ss_000C_1v71 | extracted core | met |
| duty_mismatch | 45 to 55 % | 48.38 to 52.05 % | tt_025C_1v80, 3sigma of 12 samples | extracted core | met |
| power | at most 6 mW | 5.707 mW | tt_025C_1v80 | extracted core, and the logic's gate netlist | met |
| main_typical | 16 | 16 | tt_025C_1v80 | extracted core | met |
| main | 16 | 16 | tt_025C_1v80 | extracted core | met |
| main_band | at least 0 % | 4.856 % | ff_000C_1v89 | extracted core | met |
| logic_bench | at most 0 | 0 | tt_025C_1v80 | RTL in Icarus | met |
| logic_reset | at most 0 | 0 | tt_025C_1v80 | RTL in Icarus | met |
| flow_setup | at least 0 ns | 1.175 ns | tt_025C_1v80 | routed logic | met |
| flow_hold | at least 0 ns | 0.1455 ns | tt_025C_1v80 | routed logic | met |
| flow_route | at most 0 | 0 | tt_025C_1v80 | routed logic | met |
| flow_derate | at least 5 % | 5 % | tt_025C_1v80 | routed logic | met |
| supply_pushing | at most 5 %/V | 42.94 %/V | ss_000C_1v71 | extracted core | missed, listed in signoff/pending |
| reg_phase_margin | at least 60 deg | 84.75 deg | ff_000C_1v89 band=0 | extracted core, ring held at its DC point | met |
| reg_settle | at most 4 us | 2.072 us | ss_100C_1v71 | extracted core, ring held at its DC point | met |
| search_count | at most 1 counts | 0.2086 counts | tt_025C_1v80 | extracted core, RTL in co-simulation | met |
| prescaler_band15 | 16 | 16 | tt_025C_1v80 | extracted core | met |
| power_aim | at most 5 mW | 5.707 mW | tt_025C_1v80 | extracted core, and the logic's gate netlist | missed, listed in signoff/pending |
| duty_sigma | at most 0.7 % | 0.6129 % | tt_025C_1v80, sigma of 12 samples | extracted core | met |
| dummy_load | at most 0.5 fF | 0.4506 fF | tt_025C_1v80 | schematic | met |
| bias_settle | at most 4 us | 3.102 us | ss_100C_1v71 | schematic | met |
| bus_symmetry | at most 0.2 fF | 2.181 fF | tt_025C_1v80 | extracted core layout | missed, listed in signoff/pending |
| startup_aim | at most 15 ns | 12.28 ns | ss_000C_1v71 band=0 | extracted core | met |
| tuning_lag | at most 10 deg | 7.622 deg | ss_000C_1v71 band=15 | extracted core, ring held at its DC point | met |
| reg_error | at most 5 mV | 3.898 mV | ss_000C_1v71 band=15 | extracted core, ring held at its DC point | met |
| bias_copy | at most 1 % | 0.13 % | ss_000C_1v71 | schematic | met |
| bias_headroom | at least 50 mV | 81.82 mV | ff_000C_1v89 | schematic | met |
| pd_current | at most 10 uA | 0.1082 uA | ss_100C_1v71 | extracted core, RTL in co-simulation | met |
| pd_wake | at most 4 us | 3.538 us | ss_100C_1v71 | schematic | met |
| pd_wake_clock | at most 500 ns | 316.5 ns | ss_000C_1v71 | extracted core | met |
| pd_wake_latch | at most 0 | 0 | tt_025C_1v80 | extracted core | met |

`signoff/athring_ring_core.toml` ended SIGNOFF PASS.

| Row | Limit | Figure | Where | Source | State |
|---|---|---|---|---|---|
| core_startup | at most 20 ns | 12.8 ns | ff_000C_1v89 band=0 | extracted core alone | met |

`signoff/athring_crossings.toml` ended SIGNOFF PASS.

| Row | Limit | Figure | Where | Source | State |
|---|---|---|---|---|---|
| startup_time_fast_hot | at most 20 ns | 14.12 ns | ff_100C_1v71 band=0 | extracted core | met |
| startup_latch_fast_hot | at most 0 | 0 | ff_100C_1v71 band=0 | extracted core | met |
| startup_aim_fast_hot | at most 15 ns | 14.12 ns | ff_100C_1v71 band=0 | extracted core | met |
| reg_error_fast_hot | at most 5 mV | 2.357 mV | ff_100C_1v71 band=15 | extracted core, ring held at its DC point | met |
<!-- results end -->

The ring core is its extracted layout (capacitance only) in every transistor bench and in the model's block simulations, and the other blocks are schematics with junction areas and the estimated loads of their routes (5 fF on each ring node, 10 fF on tref, 20 fF on CLK_OUT). signoff labels such a figure "schematic", because some cells of the bench have no layout. The netlist of the bands run at tt_025C_1v80 of that run was read: it holds the flat extracted `athring_ring_core`, 274 devices and 164 wiring capacitors, and no schematic delay cell. The model's DC sweep feeds the schematic tail array and tail regulator, which it lists beside the core for its reference device.

The rows below need a word beyond their figure, all from the same run:

- **Duty spread.** Duty reads 49.9 to 50.6% over the corners, and 48.4 to 52.1% at 3 sigma over the 12 mismatch samples, whose sigma of 0.61% now meets the 0.7% aim of the project row duty_sigma. The same seeds read 0.7 to 1.5% as the extracted core or the corner changed before, so the 12 samples bound the spread only loosely. The trials are in the design failures (`doc/failures.md`).
- **Calibration.** Every one of the 21 targets is placed at every corner over every count phase, with the final VCTRL within 0.759 to 1.045 V, inside the 0.75 to 1.05 V design aim. CAL_DONE rises within 12.4 us of reset release.
- **Phase noise.** The estimate is -74.7 to -77.5 dBc/Hz at 1 MHz from 1.2 GHz over the corners, against the -88 dBc/Hz stretch goal, which gates nothing. The ring's own term is -90 to -93 dBc/Hz, and the tail term dominates. At tt_025C_1v80 the tails' noise referred to I_ref is 44.6 pA/rtHz, of which the tail array's own devices give 39.9, the bias mirror 18.7 and the regulator's amplifier and replica 3.7 (in power). The regulator's loop, crossing over at 41 to 117 MHz, does not filter it at 1 MHz.
- **Power.** The whole IP draws 5.71 mW at 1.2 GHz at tt_025C_1v80, the transistors and the band search after CAL_DONE (table below), 0.21 mW more than before the tail regulator. That meets the 6 mW limit and misses the 5.0 mW aim of the project row power_aim.
- **Power-down.** With PD high the transistors draw 0.030 to 0.108 uA over the corners (pd_current, read 1 us after PD rises with REF_CLK running into the band search in co-simulation, which draws no supply). The band search's gate netlist adds about 4.9 uA at tt_025C_1v80 (OpenSTA, mostly the reference clock gate's own clock input), about 5 uA in all against 10 uA. That share is not simulated at the other corners. After PD falls the band and tuning currents settle within 3.54 us, and CLK_OUT toggles rail to rail within 317 ns.
- **Bias mirror.** The copy is within 0.13% of IBIAS with at least 81 mV of Vds above Vdsat on every mirror device at the four corners (bias_mirror bench). At the four crossings, run once on a scratch configuration outside CI, it held within 0.11% with at least 64 mV.
- **Logic timing.** The flow's slack is taken at its own Liberty corners, ss_100C_1v60 and ff_n40C_1v95, although signoff files the rows under tt_025C_1v80.

The datasheet (`doc/datasheet.md`) gives every row at every corner, with its source, and the main curves.

### Band search on transistors

The bench `search` runs the band search's RTL in co-simulation against the VCO with the extracted core, from reset release through its first whole trial, with a 100 MHz reference and TARGET 12. The search is ratiometric, so that asks for the same 1.2 GHz as 25 MHz with TARGET 48, and the RTL's constants are unchanged. In the run named under Results the first trial, band 8, returned a count of 28 at 1.475 us after reset release, against 27.79 from the model's band 8 at 0.9 V and 27.81 from the transistors' own frequency in the gate, so the synchroniser on DIV_OUT, the count, the acknowledge and the bridge's threshold work on transistors (row search_count, at most one count).

`make search` runs the whole search at 25 MHz for TARGET 48 from reset to CAL_DONE at the four corners. It ran on commit 295c057, which carried the shielded ring bus that the core has since dropped, and each corner is held against that commit's model tables. Three corners ended with CAL_DONE in the model's band within a twentieth of a half band step, and ss_000C_1v71 stopped early. Each corner took 2 to 2.4 hours of one core, beside CI.

<!-- search begin -->
| Corner | CAL_DONE after reset release | CAL_FAIL | BAND | Bands the model allows | CLK_OUT after CAL_DONE | Off the model |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 10.72 us | 0 | 5 | 5 | 1.1868 GHz against 1.1856 GHz | 0.03301 half band steps |
| ss_100C_1v71 | 10.72 us | 0 | 8 | 8 | 1.1787 GHz against 1.1781 GHz | 0.02479 half band steps |
| ff_000C_1v89 | 10.72 us | 0 | 2 | 2 | 1.1652 GHz against 1.1644 GHz | 0.01577 half band steps |
| ss_000C_1v71 | none: the transient stopped at 7.33 us, in the second trial, with a time step too small at the band DAC's dump device | 0 until then | 1000, then 0100 | 8 | | first trial: count 97 against 97.4 |
<!-- search end -->

### Power

<!-- power begin -->
| Block | Power at 1.2 GHz, tt_025C_1v80 |
|---|---|
| ring core (three stages, their tails and the tail regulator) | 3.386 mW |
| CML-to-CMOS buffer | 0.769 mW |
| band DAC, with its dump | 0.503 mW |
| dummy input stage on stage 1 | 0.351 mW |
| dummy input stage on stage 2 | 0.351 mW |
| TSPC divide-by-16 | 0.088 mW |
| V2I | 0.076 mW |
| bias mirror | 0.036 mW |
| kit gate of EN and PD | 0.000 mW |
| transistors in all, with the bench current | 5.596 mW |
| band search after CAL_DONE (gate netlist, OpenSTA at the tt Liberty) | 0.112 mW |
| **whole IP** | **5.707 mW** |
<!-- power end -->

### Supply rejection

The tables below are from the run named under Results, with the core extracted. Each pushing figure is the change of frequency per volt, as a share of the frequency at the corner's supply, from the run at that supply to the run 50 mV toward 1.8 V.

| Corner | Band 0 | Band 8 | Band 15 | Before the regulator (bands 0, 8, 15) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.7168 to 0.7184 GHz, +4.6 %/V | 1.4316 to 1.4341 GHz, +3.4 %/V | 1.8424 to 1.8479 GHz, +6.0 %/V | +25.3, +18.9, +19.4 %/V |
| ss_100C_1v71 | 0.5969 to 0.5984 GHz, +4.9 %/V | 1.2195 to 1.2230 GHz, +5.8 %/V | 1.5653 to 1.5764 GHz, +14.2 %/V | +23.1, +20.8, +26.3 %/V |
| ff_000C_1v89 | 0.8868 to 0.8863 GHz, +1.1 %/V | 1.6863 to 1.6848 GHz, +1.8 %/V | 2.1549 to 2.1521 GHz, +2.6 %/V | +22.1, +16.7, +15.8 %/V |
| ss_000C_1v71 | 0.6329 to 0.6347 GHz, +5.6 %/V | 1.3112 to 1.3190 GHz, +11.9 %/V | 1.6359 to 1.6711 GHz, +42.9 %/V | +31.4, +28.8, +44.9 %/V |

The regulator's loop, from its bench with every stage held at its DC point, at VCTRL 0.5 V in band 0 and 1.3 V in band 15 (tuning lag at 0.9 V, error the larger of 0.5 and 1.3 V, settling from IBIAS turning on):

| Corner | Band | Phase margin | Gain margin | Crossover | Tuning lag at 2.5 MHz | Error | Settling |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 91.7 deg | 22.5 dB | 51.3 MHz | 1.49 deg | 1.57 mV | 1.17 us |
| tt_025C_1v80 | 15 | 119.6 deg | 19.1 dB | 92.4 MHz | 3.04 deg | 2.04 mV | 1.56 us |
| ss_100C_1v71 | 0 | 95.7 deg | 23.8 dB | 41.4 MHz | 1.67 deg | 2.09 mV | 1.61 us |
| ss_100C_1v71 | 15 | 123.8 deg | 16.2 dB | 65.0 MHz | 4.20 deg | 3.79 mV | 2.07 us |
| ff_000C_1v89 | 0 | 84.8 deg | 21.5 dB | 51.4 MHz | 1.39 deg | 1.33 mV | 0.88 us |
| ff_000C_1v89 | 15 | 112.9 deg | 21.9 dB | 89.7 MHz | 2.66 deg | 1.65 mV | 1.20 us |
| ss_000C_1v71 | 0 | 101.4 deg | 23.3 dB | 62.4 MHz | 1.81 deg | 1.55 mV | 1.37 us |
| ss_000C_1v71 | 15 | 131.0 deg | 11.3 dB | 117.1 MHz | 7.62 deg | 3.90 mV | 1.86 us |

The pushing bench runs bands 0, 8 and 15 at VCTRL 0.9 V once at the corner's supply and once 50 mV toward 1.8 V (up from 1.8 V itself), each from the running-ring pattern, and reads the settled frequency of each run. The figure is the largest change of frequency per volt of supply, as a share of the frequency. The figures before the regulator come from the same step taken inside one run of the VCO of commit a8c2fd5 (`signoff sim` on commit be1f47b).

The regulator removes most of the tails' own supply dependence in the typical and fast corners, where 1 to 6 %/V is left, which the row's 5 %/V still misses in band 15 at tt_025C_1v80. At the slow corners at 1.71 V, band 15's tail node runs at 0.18 to 0.28 V over a period, below the tail units' Vdsat, so the tails work in triode for part of each period and follow the supply whatever the gate line does. supply_pushing therefore stays open in `signoff/pending`, with the three attempts of the design failures (`doc/failures.md`).

`make pushing-tone` puts 10 mV on the supply at 1, 10 and 100 MHz in band 8 at tt_025C_1v80 and fits the deviation of CLK_OUT's period-by-period frequency at the tone. Before the regulator the run was on commit 200492e, and with it on commit 5ed4464, with the core extracted in both.

| Tone | Before the regulator | With the regulator |
|---|---|---|
| 1 MHz | 2.661 MHz (19.1 %/V) | 0.512 MHz (3.6 %/V) |
| 10 MHz | 2.931 MHz (21.1 %/V) | 0.870 MHz (6.1 %/V) |
| 100 MHz | 11.15 MHz (80.2 %/V) | 12.74 MHz (89.0 %/V) |

At 100 MHz the tone lies near or above the regulator's crossover (41 to 117 MHz), where the loop no longer holds the tails' current, and the deviation is no smaller than before the regulator.

The model carries the supply as well: `python3 -m athring.model --corner C --target F --ripple-mv R` prints each calibrated band's frequency error after a supply change of R mV toward 1.8 V, linear between the model's tables at the corner's supply and 50 mV toward 1.8 V.

### Load margin

Band 15 at 1.3 V must still reach 1.4 GHz with 15 fF more on every ring node than the extracted core and the route estimates give. `make margin` on commit 99e6474 gives the table below. It was not rerun after the bias repair, power-down or the tail regulator, and band_high under Results is the current figure at 1.3 V. The repaired mirror no longer reads the slow corners' currents low, so band 15 rose there (bands at ss_000C_1v71, 1.577 against 1.532 GHz, in a scratch run with the earlier bus), and the margin should be no smaller.

| Corner | Band 15 at 1.3 V | With 15 fF more | Band 15 at 1.1 V | With 15 fF more |
|---|---|---|---|---|
| tt_025C_1v80 | 1.854 GHz | 1.755 GHz | 1.812 GHz | 1.715 GHz |
| ss_100C_1v71 | 1.530 GHz | 1.450 GHz | 1.501 GHz | 1.422 GHz |
| ff_000C_1v89 | 2.264 GHz | 2.148 GHz | 2.206 GHz | 2.093 GHz |
| ss_000C_1v71 | 1.528 GHz | 1.441 GHz | 1.499 GHz | 1.414 GHz |

### Crossings

The table below is from before the bias repair, power-down and the tail regulator, and `make crossings` was not rerun on this design. With the regulator, the crossings configuration holds start-up at ff_100C_1v71 (14.1 ns in band 0, against a 15 ns aim) and the regulator's error there (run named under Results). Of the new rows, the bias mirror's copy and headroom and the bias settling were run at the four crossings on a scratch configuration (copy within 0.11%, at least 64 mV, settling within 3.07 us), and the fast-hot start-up is held in CI by `signoff/athring_crossings.toml` (19.6 ns). `make crossings` now also carries the bias, power-down and input-load rows. Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges, by `make crossings` on commit 99e6474 with the extracted core: slow-cold at high supply, fast-hot at low supply, and the passives against the transistors. Every row was met. With the core sizes of commit e2363a9, before the retune, start-up in band 0 at ff_100C_1v71 had no settled swing within the 40 ns record (about 36 ns), and every other row was met. That case was mended in the delay cell (see `doc/failures.md`), and it stays as the two rows of `signoff/athring_crossings.toml`, which CI runs at that corner alone.

| Row | ss_000C_1v89 | ff_100C_1v71 | ss_100C_1v71, low R and C | ff_000C_1v89, high R and C |
|---|---|---|---|---|
| band_low (at most 0.8 GHz) | 0.464 | 0.718 | 0.462 | 0.649 |
| band_high (at least 1.4 GHz) | 1.688 | 2.169 | 1.580 | 2.198 |
| band_overlap (at least 10%) | 63.5 | 69.3 | 69.4 | 63.5 |
| band_monotonic (at least 0%) | 2.75 | 2.55 | 2.55 | 2.73 |
| kvco_band15 (at most 1.2 GHz/V) | 0.175 | 0.249 | 0.182 | 0.227 |
| startup_time band 0 (at most 20 ns) | 13.12 | 19.25 | 13.74 | 12.98 |
| startup_time band 15 | 3.51 | 3.89 | 4.26 | 2.94 |
| startup_latch (0) | 0 | 0 | 0 | 0 |
| duty (45 to 55%) | 48.54 | 48.89 | 49.03 | 48.15 |
| prescaler_band15 (16) | 16 | 16 | 16 | 16 |
| bias_settle (at most 4 us) | 2.93 | 2.09 | 1.97 | 3.10 |

Start-up at ff_100C_1v71 in band 0 now has only 0.4 ns to spare, because the bias mirror no longer reads band 0's current 2.6% high there and EN reaches the core through the power-down gate.

### Drawn core

`layout/athring_ring_core.tcl` draws the ring core in Magic from the kit's device generators. One delay stage is drawn by one procedure and placed three times. Each pair is split into halves placed A B B A, with the p and n sides mirrored and the MOS load caps beside each output. The 12 tail units and the reference device share one common-centroid row (D A B C C B A R A B C C B A D, D a dummy), with the reservoir on its left and the EN switch on its right. The replica's tail unit is one finger of that row at its left end, beside a dummy finger, and its load and input device sit at the left end of the stages' load and pair rows. The regulator's amplifier, its pull-down and start-up device, the replica's filter, the zero resistor and the Miller capacitor stand left of the tail row. The six stage outputs run as one bus of equal metal4 tracks, p and n of a stage side by side, in the order p1 n1 p2 n2 p3 n3 between a vss and a vdd shield track.

![Drawn ring core](doc/athring_ring_core.png)

The figures below are from `signoff extract` and the run named under Results.

| Figure | Value |
|---|---|
| Size | 96.1 x 64.6 um (6207 um2), against a budget of 120 x 80 um |
| Ring nodes | 62.18 to 62.33 fF, n3 the lightest |
| tref | 64.2 fF, most of it the riser to the Miller capacitor's top plate |
| Gate line, amplifier output (aout) | 28.0 fF, 6.5 fF |
| Tail nodes | 47.5 to 48.5 fF |
| vbp (the bias mirror's pb at the VCO level), vbn, en | 6.3, 0.7 and 3.9 fF |
| DRC (KLayout's deck and Magic's full rules), LVS | clean, match (14 ports) |

Because the bus gives p and n of a stage different neighbours, their couplings to other nets differ by up to 2.2 fF, although their totals agree within 0.15 fF. A bus with a vss shield on both sides of every pair (vss p1 n1 vss p2 n2 vss p3 n3 vss at a 1.3 um pitch, with a table setting each net's strap and gate line per row) brought every difference within 0.217 fF, passed DRC, LVS and core_startup, and moved the duty mean by 0.04% or less at the four corners. It also slowed start-up in band 0 at ff_100C_1v71 from 19.6 to 22.0 ns before the regulator, past the 20 ns limit of the crossing's row, so the drawn core keeps the bus above, and bus_symmetry stands open in `signoff/pending`. The regulator has since brought that start-up to 14.1 ns, and the shielded bus (commit d0dcaf7) is to be brought back and checked on its own.

The ring nodes carry about three times the 20 fF estimated before drawing. The MOS load caps, which exist only to set the frequency, were cut to make room for it.

### Band-search flow

`make flow` takes `rtl/athring_band_search.sv` through the stock OpenROAD flow of `$FLOW_HOME` on sky130hd, to a routed and filled layout, in about 3 minutes on 2 cores. Its log is `build/flow/flow.log`, and its reports and results are in `build/flow/{logs,reports,results}/sky130hd/athring_band_search/base/` (the final report `6_finish.rpt`, the slack at each corner `6_corner_slack.rpt`, and the routed layout `6_final.odb` and `6_final.gds`). The constraints are in `flow/athring_band_search.sdc`: REF_CLK at 40 ns and DIV_OUT at 5.5 ns (182 MHz against a DIV_OUT of at most about 165 MHz), the two clocks asynchronous because the count crosses by handshake, and a 5% derate early and late. The flow repairs and times the Liberty corners ss_100C_1v60 and ff_n40C_1v95 in one session, which bracket the IP's supply and temperature. The routed layout's own DRC and LVS are not run, since the flow's `make lvs` fails as installed.

### Cost

`.ci/run` on a clean clone of commit ab1ea62 with an empty HOME passed in 45 minutes 10 seconds of wall time and 215.9 core-minutes (12869 s of user and 85 s of system CPU time) on 8 cores, with nothing else running. `signoff/athring.toml` ended SIGNOFF OPEN with the three items of `signoff/pending` open, `signoff/athring_crossings.toml` and `signoff/athring_ring_core.toml` ended SIGNOFF PASS, all five planted faults were caught, and the 394 tests passed. That is over CI's aims of 30 minutes and 200 core-minutes. On a machine with 2 cores it should take about 110 minutes (not run here), close to CI's 120. The run before it, on commit 6ef633b, took 43 minutes 38 seconds and 216.6 core-minutes and failed only reg_settle, whose run without a band stopped on the missing parameter. Shorter band records, a shorter wake record and an earlier override in the top bench saved only a few core-minutes between the two.

The costliest benches, as the sum of their runs' wall times in that run, are band_steps with its 12 mismatch samples (54 core-minutes), bands (27), duty with its samples (22), top (19), the model (17, and 17 more for the V2I fault, which reruns it at every corner), the search's first trial on transistors (17, one thread of 16.6 minutes) and pd_wake_clock (11). One ngspice run of the VCO with its divider and the extracted core costs about 0.5 core-seconds per simulated ns, and the benches step at most 10 ps.

## Design notes

### Tail regulator

The plan offered two ways to stop the tails following the supply: a replica-biased loop on the tails' gate line, or a wide-swing cascode under every stage's tail. The loop is built, because band 15's tail node sits near 0.3 V at ss_000C_1v71 and a cascode's Vdsat there would cost band 15 its frequency, while the loop needs no headroom under the pairs.

The band DAC and the V2I feed tref, now the drain of the reference device. A replica of one stage at a quarter of a tail unit (one finger of the tail row) makes V_rep, and a low-Vt PMOS pair compares tref with it and drives the gate line, so that the reference device carries the reference current at V_rep whatever VDD does. The replica's load is two and a half times a side's share of the stage's loads, which puts V_rep near the running ring's mean tail voltage rather than the balanced stage's. The points below are what you would not expect from the plan's sketch:

- The replica path is positive feedback around the amplifier, because a higher gate line lowers V_rep. It reaches the amplifier through a 100 kOhm and 0.9 pF filter, since unfiltered it cancelled the loop's phase margin in band 0.
- The Miller capacitor (0.8 pF) has about 4 kOhm in series. When EN rises the gate line dips as the tail gates take their charge, and with less resistance the dip reached tref, pulled it below V_rep and drove the amplifier the wrong way.
- The amplifier's tail is 80 uA, twice band 0's reference current, so that it recharges the tail gates after EN rises. It mirrors the bias mirror's PMOS gate line ahead of its filter (pb), because from the filtered line the regulator woke about 0.3 us after PD fell, too late for CLK_OUT to toggle within 500 ns.
- With the gate line at 0 V, tref sits at VDD and the replica, carrying no current, floats above the pair's input range, so neither input conducts. A small NMOS gated by tref then passes the amplifier's tail current to the gate line. In regulation tref stays below the gate line plus a threshold, so the device is off.
- A weak pull-down holds the gate line at VSS while vbn is low (IBIAS absent or PD high).
- The amplifier's output (aout) and the gate line leave the core as separate ports, joined by the VCO level, so that the regulator bench can break the loop at the one point that both the main and the replica path pass through.

The regulator bench holds every stage at its DC point with 1 Ohm across p and n. The tails see only the ring's common mode, so the loop is measured as in the running ring, in seconds a run.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, and `xschemrc`. `band_dac_cells.py` writes the band DAC, its unit and its base (`make schematics`). The other leaf cells are drawn |
| `spice/` | hand-written levels above the leaves: athring_ring_core, athring_vco, athring, athring_tspc_div16, and the co-simulation harness of the band search |
| `layout/` | the Magic Tcl script of the drawn ring core, with its tail regulator |
| `rtl/` | band search in SystemVerilog, and the behavioural view of the IP with its generated band grid |
| `flow/` | OpenROAD flow settings, timing constraints of the band search, and the reader of its reports |
| `benches/` | ngspice testbenches, their shared fixture, `post.py`, which turns their waveforms into figures, the model bench and its decks, the power bench with its OpenSTA script, the search benches with the probe that brings out the band search's count, and the logic bench's driver |
| `athring/` | waveform measurements, the band search in Python, the model and the phase-noise estimate |
| `signoff/` | the sign-off configurations (the whole IP, the drawn core, and the fast-hot crossing), the locked limits and the open items |
| `scripts/` | netlisting, the band search's gate netlist (`gate_netlist.py`), the ring bus couplings of the extracted core (`bus_couplings.py`), the crossings configuration, the logic bench's tables, the datasheet, and the plots |
| `tests/` | tests of the measurements, the model, the search, the logic driver, the flow's reader, the power and search benches, the bus couplings and the datasheet, test inputs in `tests/cases/`, the logic testbenches in `tests/logic/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, design review, design failures |

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and it must turn a passing check into a failing one.

| Fault | Configuration | Caught by |
|---|---|---|
| `tests/faults/dac_base_one_unit.patch`: the band DAC base written as one unit in place of five | `signoff/athring.toml` | startup_time, no settled start-up in band 0 |
| `tests/faults/v2i_resistor_four_times.patch`: the V2I degeneration resistor four times too long | `signoff/athring.toml` | cal_targets, 9 and 11 of 21 targets placed at ss_000C_1v71 and tt_025C_1v80 in a run outside CI |
| `tests/faults/logic_trial_compare_reversed.patch`: the band search keeps a trial whose count is at or above the target | `signoff/athring.toml` | logic_bench |
| `tests/faults/layout_aux_unswapped.patch`: stage 3 of the drawn core reads its auxiliary inputs unswapped | `signoff/athring_ring_core.toml` | LVS |
| `tests/faults/regulator_inputs_swapped.patch`: the tail regulator's amplifier with its inputs swapped, in the schematic and the drawn core alike, so LVS still matches | `signoff/athring.toml` | reg_error (721 and 725 mV at tt_025C_1v80 in bands 0 and 15, in a run outside CI), aimed at the regulator bench |

The project is licensed under the Apache License 2.0 (`LICENSE`), as the PDK is.
