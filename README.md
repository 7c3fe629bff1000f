# athring

athring is a self-calibrating differential ring VCO for the clock PLL of an accelerator die, in SKY130 at 1.8 V. It covers 0.8 to 1.4 GHz in 16 bands. A start-up band search picks the band whose frequency at 0.9 V of control voltage is nearest the target, so that the PLL settles with its control voltage mid-range.

The oscillator is a three-stage multiple-pass ring. Each stage takes its primary input from the stage before it and an auxiliary, inverted input from the stage before that, and has a cross-coupled PMOS regenerative load beside diode loads, as in Section II of the multiple-pass ring VCO paper. The tail current of each stage is four times a reference current, which is the sum of a band current from a 4-bit binary-weighted DAC and a tuning current from a control-voltage-to-current converter (V2I). Both are referenced to a 20 uA bench current through a cascode bias mirror, which removes most of the process spread of a free-running ring.

```
IBIAS 20 uA -> bias_mirror --vbp/vbpc (RC filtered)--> band_dac, v2i
                           --vbn--> cml2cmos and its two dummy input stages
VCTRL ---------------------------------> v2i ------+ tuning current
BAND[3:0] (kit buffers) -------------> band_dac ---+ band current
                                                   v
        ring_core (drawn): tail_array with reference diode, 3 tails of 4 units, EN gate switch
                           3 x delay_cell, primary and auxiliary inputs
        stage 3 -> cml2cmos -> CLK_OUT -> tspc_div16 -> DIV_OUT
        stages 1, 2 -> dummy cml2cmos input stages
DIV_OUT, REF_CLK, RST_N, EN, TARGET, BAND_OVR -> band_search -> BAND, CAL_BUSY, CAL_DONE, CAL_FAIL
```

Every cell name carries the prefix `athring_` (athring_delay_cell and so on), so that the IP's cells can't clash with others on the die. The diagram drops it.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one supply for analog and logic |
| IBIAS | input | 20 uA bench current into the bias mirror. Removing it powers the IP down. The band and tuning currents settle within 1% in 1.1 us of IBIAS turning on, inside the search's 4 us initial wait, so IBIAS and EN may rise together |
| VCTRL | input | Control voltage, 0.5 to 1.3 V, from the PLL loop filter |
| EN | input | High releases the tails. Low stops the ring with its outputs equal, while bias, DAC and V2I stay settled |
| RST_N | input | Asynchronous assert, synchronised release |
| REF_CLK | input | 25 MHz reference |
| TARGET[5:0] | input | Target frequency in reference multiples, f = TARGET x 25 MHz (34 to 54 for 0.85 to 1.35 GHz) |
| BAND_OVR, BAND_SET[3:0] | input | BAND_OVR high aborts any search and applies BAND_SET |
| CLK_OUT | output | CMOS clock at the VCO frequency |
| DIV_OUT | output | CLK_OUT divided by 16 |
| BAND[3:0] | output | Band in use |
| CAL_BUSY | output | Search running. The PLL must hold VCTRL at 0.9 V while it is high, within 10 mV of 0.9 V from 4 us after it rises |
| CAL_DONE, CAL_FAIL | output | Search finished, or stopped because no count returned |

A search starts when RST_N is released with EN high, when EN rises, when BAND_OVR falls, or when TARGET changes. It waits 100 reference cycles (4 us) with BAND at 1000, for VCTRL and the filtered bias lines to settle, then runs four successive-approximation trials of 32 reference cycles each and counts the bracketing bands where needed. It keeps the band whose count is nearest 2 x TARGET, and finishes within 14.2 us of its start.

## Results

The figures below come from `signoff run signoff/athring.toml` on commit 1c4905e. The ring core is its extracted layout (capacitance only), and the other blocks are schematics with junction areas and the estimated loads of their routes (5 fF on each ring node, 10 fF on tref, 20 fF on CLK_OUT). signoff labels such a figure "schematic", because some cells of the bench have no layout. The netlist of the bands run at tt_025C_1v80 was read: it holds the flat extracted `athring_ring_core` with its 76 wiring capacitors, and no schematic delay cell or tail array. The figure is the worst over the corners tt_025C_1v80, ss_100C_1v71, ff_000C_1v89 and ss_000C_1v71, at the corner named, unless the row names fewer.

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| band_low, band 0 at 0.5 V | at most 0.8 GHz | 0.661 GHz | ff_000C_1v89 | met, extracted core |
| band_high, band 15 at 1.3 V | at least 1.4 GHz | 1.527 GHz | ss_100C_1v71 | met, extracted core |
| band_overlap | at least 10% | 63.2% | ss_100C_1v71 | met, extracted core |
| band_monotonic, step at 0.9 V | at least 0% | 2.52% | ss_000C_1v71 | met, extracted core |
| band_monotonic_mismatch, 12 samples, 3 sigma | at least 0% | 2.52% | tt_025C_1v80 | met, extracted core |
| kvco_band15 | at most 1.2 GHz/V | 0.29 GHz/V | ff_000C_1v89 | met, extracted core |
| startup_time, bands 0 and 15 | at most 20 ns | 14.65 ns | ss_000C_1v71, band 0 | met, extracted core |
| startup_latch | 0 | 0 | every corner, both bands | met, extracted core |
| duty at 1.2 GHz | 45 to 55% | 49.56 to 49.89% | tt_025C_1v80 | met, extracted core; the trim lands within 1.1% of 1.2 GHz (1.212 GHz at ss_000C_1v71) |
| duty_mismatch, 12 samples, 3 sigma | 45 to 55% | 45.55 to 53.58% | tt_025C_1v80 | met, extracted core, with 0.55% to spare at the low end |
| power at 1.2 GHz | at most 6 mW | 4.88 mW | tt_025C_1v80 only | met, extracted core |
| main_typical, divide ratio | 16 | 16 | tt_025C_1v80 only | met, extracted core |
| main, divide ratio | 16 | 16 | every corner | met, extracted core |
| main_band, band 7 to 8 | at least 0% | 4.62% | ff_000C_1v89 | met, extracted core |
| prescaler_band15 (project row) | 16 | 16 | every corner | met, extracted core |
| bias_settle (project row) | at most 4 us | 1.02 us | ss_100C_1v71 | met, schematic (no ring in this bench) |
| core_startup, the drawn core's own row | at most 20 ns | 15.44 ns | ss_100C_1v71, band 0 | met, extracted |
| cal_targets, cal_vctrl_low, cal_vctrl_high, cal_time, model_fit | | | | model not built |
| phase_noise (stretch) | at most -88 dBc/Hz | | | model not built |
| logic_bench, logic_reset | | | | bench not built |
| flow_setup, flow_hold, flow_route, flow_derate | | | | flow not built |

The duty spread under mismatch grew from a sigma of about 0.85% on the schematic core to 1.34%, with the smaller load caps and the weaker auxiliary pair. The row holds, but with little to spare.

The band frequencies at 0.9 V, from the band_steps bench of the same run:

| Corner | Band 0 | Band 8 | Band 15 |
|---|---|---|---|
| tt_025C_1v80 | 0.721 GHz | 1.387 GHz | 1.765 GHz |
| ss_100C_1v71 | 0.588 GHz | 1.154 GHz | 1.468 GHz |
| ff_000C_1v89 | 0.932 GHz | 1.702 GHz | 2.142 GHz |
| ss_000C_1v71 | 0.577 GHz | 1.163 GHz | 1.471 GHz |

`doc/tail_sweep.png` shows the extracted core's frequency against tail current per stage, loaded by three buffer input stages, from `make sweep` on the tree of the commit that follows 1c4905e (its circuit is that of 1c4905e). The DAC base (40 uA into the tail reference, four times that per stage) and step (16 uA) were set against it and against the load margin below.

![Frequency against tail current](doc/tail_sweep.png)

### Load margin

Band 15 at 1.3 V must still reach 1.4 GHz with 15 fF more on every ring node than the extracted core and the route estimates give. `make margin` on commit 1c4905e gives:

| Corner | Band 15 at 1.3 V | With 15 fF more | Band 15 at 1.1 V | With 15 fF more |
|---|---|---|---|---|
| tt_025C_1v80 | 1.850 GHz | 1.751 GHz | 1.808 GHz | 1.711 GHz |
| ss_100C_1v71 | 1.528 GHz | 1.447 GHz | 1.498 GHz | 1.419 GHz |
| ff_000C_1v89 | 2.258 GHz | 2.142 GHz | 2.200 GHz | 2.087 GHz |
| ss_000C_1v71 | 1.526 GHz | 1.439 GHz | 1.497 GHz | 1.412 GHz |

### Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges, by `make crossings` on commit 1c4905e with the extracted core: slow-cold at high supply, fast-hot at low supply, and the passives against the transistors. Every row was met. With the core sizes of commit e2363a9, before the retune, start-up in band 0 at ff_100C_1v71 had no settled swing within the 40 ns record (about 36 ns), and every other row was met. That case was mended in the delay cell (see `doc/failures.md`), and it stays as the two rows of `signoff/athring_crossings.toml`, which CI runs at that corner alone.

| Row | ss_000C_1v89 | ff_100C_1v71 | ss_100C_1v71, low R and C | ff_000C_1v89, high R and C |
|---|---|---|---|---|
| band_low (at most 0.8 GHz) | 0.461 | 0.715 | 0.460 | 0.645 |
| band_high (at least 1.4 GHz) | 1.685 | 2.165 | 1.578 | 2.192 |
| band_overlap (at least 10%) | 63.5 | 69.3 | 69.4 | 63.5 |
| band_monotonic (at least 0%) | 2.76 | 2.55 | 2.56 | 2.76 |
| kvco_band15 (at most 1.2 GHz/V) | 0.176 | 0.250 | 0.183 | 0.229 |
| startup_time band 0 (at most 20 ns) | 13.15 | 19.29 | 13.76 | 13.00 |
| startup_time band 15 | 3.50 | 3.89 | 4.26 | 3.14 |
| startup_latch (0) | 0 | 0 | 0 | 0 |
| duty (45 to 55%) | 49.07 | 50.35 | 49.78 | 49.93 |
| prescaler_band15 (16) | 16 | 16 | 16 | 16 |
| bias_settle (at most 4 us) | 0.97 | 0.72 | 0.68 | 1.03 |

Start-up at ff_100C_1v71 in band 0 has only 0.7 ns to spare.

### Drawn core

`layout/athring_ring_core.tcl` draws the ring core in Magic from the kit's device generators. One delay stage is drawn by one procedure and placed three times. Each pair is split into halves placed A B B A, with the p and n sides mirrored and the MOS load caps beside each output. The 12 tail units and the reference diode share one common-centroid row (D A B C C B A R A B C C B A D, D a dummy), with the reservoir on its left and the EN switch on its right. The six stage outputs run as one bus of equal metal4 tracks, p and n of a stage side by side, between a vss and a vdd shield track.

![Drawn ring core](doc/athring_ring_core.png)

| Figure | Value |
|---|---|
| Size | 60.2 x 59.0 um (3553 um2), against a budget of 120 x 80 um |
| Wiring capacitance in all | 497 fF |
| Each ring node (p1 to n3) | 62.3 fF, the six within 0.1 fF |
| tref | 24.5 fF |
| Each tail node | 50 to 51 fF |
| DRC (KLayout's deck and Magic's full rules), LVS | clean, match (49 devices, 10 ports) |

The ring nodes carry about three times the 20 fF estimated before drawing. The MOS load caps, which exist only to set the frequency, were cut to make room for it.

### Cost

`.ci/run` on a clean clone of commit 0c9ca82 with an empty HOME passed in 16 minutes 54 seconds of wall time and 108 core-minutes on 8 cores, against the 30-minute aim. Its `signoff run signoff/athring.toml` gave exactly the figures above and ended SIGNOFF OPEN, with the open items of `signoff/pending`. `signoff/athring_crossings.toml` and `signoff/athring_ring_core.toml` ended SIGNOFF PASS, the planted faults were both caught, and the 52 tests passed. On a machine with 2 cores the same 108 core-minutes should take about an hour (not run here). One ngspice run of the VCO with its divider and the extracted core costs 0.46 core-seconds per simulated ns (the kvco bench at tt_025C_1v80, 100 ns in 46 s). The extracted core would cost twice that at the 4 ps time step used before. The benches now step at most 10 ps, which moved band 15 by 0.02% and duty by at most 0.02%.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. `signoff` runs the benches at the corners of the specification and holds each figure to its limit. For the drawn core it also runs DRC, LVS and the extraction that the other benches simulate. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items, which CI prints.

| Command | What it does |
|---|---|
| `make build` | netlists the leaf cells, assembles the ring core's schematic, draws the ring core in Magic (`build/layout/athring_ring_core.gds`) and compiles the band search |
| `make sim` | runs the whole circuit with its logic at tt_025C_1v80, printing its figures |
| `make check` | builds from source, runs the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make margin` | band 15 with 15 fF more on every ring node, at every corner |
| `make crossings` | each block's shortest bench at the four crossing corners, from a configuration written into `build/crossings/` |
| `make sweep` | ring core frequency against tail current at ss_100C_1v71, tt_025C_1v80 and ff_000C_1v89, and its plot `doc/tail_sweep.png`, drawn with Debian's Python and matplotlib, which it installs with apt if they are missing |
| `make layout-png` | the picture of the drawn core, `doc/athring_ring_core.png` |
| `make logic-tb` | a first band-search testbench in Icarus against a behavioural band model; it is not yet the signed-off logic bench |
| `.ci/run` | installs what CI needs and runs `make check` |

One bench at one corner, while you work: `signoff sim signoff/athring.toml BENCH --corner tt_025C_1v80`. Run `make build` first, because the benches read the built netlists and layout. Each run leaves its deck, log and waveforms under `build/signoff/`.

The drawn core, while you work on it:

| Command | What it does |
|---|---|
| `make layout` | runs `layout/athring_ring_core.tcl` in Magic |
| `signoff run signoff/athring_ring_core.toml --only drc,lvs,pex` | DRC, LVS and extraction of the core, in under a minute |
| `signoff extract signoff/athring_ring_core.toml athring_ring_core` | writes the extracted netlist to `build/extracted/athring_ring_core.spice` in seconds |

The schematics open in the xschem GUI with `xschem --rcfile xschem/xschemrc xschem/athring_delay_cell.sch`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, and `xschemrc`. `bias_cells.py` and `clock_cells.py` type out the regular ones, and are committed beside their output |
| `spice/` | hand-written levels above the leaves: athring_ring_core, athring_vco, athring, athring_tspc_div16, and the co-simulation harness of the band search |
| `layout/` | the Magic Tcl script of the drawn ring core |
| `rtl/` | band search in SystemVerilog |
| `benches/` | ngspice testbenches, their shared fixture, and `post.py`, which turns their waveforms into figures |
| `athring/` | waveform measurements |
| `signoff/` | the sign-off configurations (the whole IP, the drawn core, and the fast-hot crossing), the locked limits and the open items |
| `scripts/` | netlisting, the crossings configuration, and the plots |
| `tests/` | measurement tests, test inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures, plots |

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and it must turn a passing check into a failing one.

| Fault | Configuration | Caught by |
|---|---|---|
| `tests/faults/dac_base_one_unit.patch`: the band DAC base written as one unit in place of five | `signoff/athring.toml` | startup_time, no settled start-up in band 0 |
| `tests/faults/layout_aux_unswapped.patch`: stage 3 of the drawn core reads its auxiliary inputs unswapped | `signoff/athring_ring_core.toml` | LVS |

The project is licensed under the Apache License 2.0 (`LICENSE`), as the PDK is.
