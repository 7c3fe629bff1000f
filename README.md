# athring

athring is a self-calibrating differential ring VCO for the clock PLL of an accelerator die, in SKY130 at 1.8 V. It covers 0.8 to 1.4 GHz in 16 bands. A start-up band search picks the band whose frequency at 0.9 V of control voltage is nearest the target, so that the PLL settles with its control voltage mid-range.

The oscillator is a three-stage multiple-pass ring. Each stage takes its primary input from the stage before it and an auxiliary, inverted input from the stage before that, and has a cross-coupled PMOS regenerative load beside diode loads, as in Section II of the multiple-pass ring VCO paper. The tail current of each stage is four times a reference current, which is the sum of a band current from a 4-bit binary-weighted DAC and a tuning current from a control-voltage-to-current converter (V2I). Both are referenced to a 20 uA bench current through a cascode bias mirror, which removes most of the process spread of a free-running ring.

```
IBIAS 20 uA -> athring_bias_mirror --vbp/vbpc (RC filtered)--> athring_band_dac, athring_v2i
                           --vbn--> athring_cml2cmos and its two dummy input stages
VCTRL ------------------------------> athring_v2i ---------+ tuning current
BAND[3:0] (kit buffers) ----------> athring_band_dac ------+ band current
                                                   v
                 athring_tail_array: reference diode, 3 tails of 4 units, EN gate switch
                                                   v
                 athring_ring_core: 3 x athring_delay_cell, primary and auxiliary inputs
                 stage 3 -> athring_cml2cmos -> CLK_OUT -> athring_tspc_div16 -> DIV_OUT
                 stages 1, 2 -> dummy athring_cml2cmos input stages
DIV_OUT, REF_CLK, RST_N, EN, TARGET, BAND_OVR -> athring_band_search -> BAND, CAL_BUSY, CAL_DONE, CAL_FAIL
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one supply for analog and logic |
| IBIAS | input | 20 uA bench current into the bias mirror. Removing it powers the IP down. The band and tuning currents settle within 1% in 0.9 us of IBIAS turning on, inside the search's 4 us initial wait, so IBIAS and EN may rise together |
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

Every figure below comes from `signoff run signoff/athring.toml` on commit 6b920f0, on the schematic netlists with junction areas and estimated wire loads. Nothing is extracted yet, because the ring core is not drawn. The figure is the worst over the corners tt_025C_1v80, ss_100C_1v71, ff_000C_1v89 and ss_000C_1v71, at the corner named, unless the row names fewer.

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| band_low, band 0 at 0.5 V | at most 0.8 GHz | 0.585 GHz | ff_000C_1v89 | met |
| band_high, band 15 at 1.3 V | at least 1.4 GHz | 1.472 GHz | ss_000C_1v71 | met |
| band_overlap | at least 10% | 64.3% | ss_100C_1v71 | met |
| band_monotonic, step at 0.9 V | at least 0% | 2.50% | ss_000C_1v71 | met |
| band_monotonic_mismatch, 12 samples, 3 sigma | at least 0% | 2.70% | tt_025C_1v80 | met |
| kvco_band15 | at most 1.2 GHz/V | 0.32 GHz/V | ff_000C_1v89 | met |
| startup_time, bands 0 and 15 | at most 20 ns | 13.8 ns | ss_100C_1v71, band 0 | met |
| startup_latch | 0 | 0 | every corner, both bands | met |
| duty at 1.2 GHz | 45 to 55% | 49.58 to 49.85% | tt_025C_1v80 | met; the trim lands within 1.3% of 1.2 GHz (1.216 GHz at ss_000C_1v71) |
| duty_mismatch, 12 samples, 3 sigma | 45 to 55% | 47.2 to 52.3% | tt_025C_1v80 | met |
| power at 1.2 GHz | at most 6 mW | 4.79 mW | tt_025C_1v80 only | met |
| main_typical, divide ratio | 16 | 16 | tt_025C_1v80 only | met |
| main, divide ratio | 16 | 16 | every corner | met |
| main_band, band 7 to 8 | at least 0% | 4.98% | ff_000C_1v89 | met |
| prescaler_band15 (project row) | 16 | 16 | every corner | met |
| bias_settle (project row) | at most 4 us | 0.87 us | ss_100C_1v71 | met |
| cal_targets, cal_vctrl_low, cal_vctrl_high, cal_time, model_fit | | | | model not built |
| phase_noise (stretch) | at most -88 dBc/Hz | | | model not built |
| logic_bench, logic_reset | | | | bench not built |
| flow_setup, flow_hold, flow_route, flow_derate | | | | flow not built |

The band frequencies at 0.9 V, from the band_steps bench of the same run:

| Corner | Band 0 | Band 8 | Band 15 |
|---|---|---|---|
| tt_025C_1v80 | 0.665 GHz | 1.360 GHz | 1.755 GHz |
| ss_100C_1v71 | 0.550 GHz | 1.134 GHz | 1.457 GHz |
| ff_000C_1v89 | 0.882 GHz | 1.711 GHz | 2.190 GHz |
| ss_000C_1v71 | 0.512 GHz | 1.109 GHz | 1.413 GHz |

`doc/tail_sweep.png` shows the ring core's frequency against tail current per stage, with the buffer input stages as its load, from `make sweep` on the same commit. The DAC base (31 uA into the tail reference, four times that per stage) and step (15 uA) were set from it.

The whole `signoff run` took 14 minutes 12 seconds of wall time and 97 core-minutes on 8 cores. One ngspice run of the VCO with its divider costs 0.45 core-seconds per simulated ns (the kvco bench at tt_025C_1v80, 100 ns in 46 s). The top bench with the co-simulated logic costs 0.64 core-seconds per simulated ns (500 ns in 322 s at tt_025C_1v80, `signoff sim` on the tree of commit 16ef2cb, whose circuit is that of 6b920f0). `.ci/run` on a clean clone of commit 16ef2cb with an empty HOME took 13 minutes 57 seconds of wall time on 8 cores, against the 30-minute aim, and ended SIGNOFF OPEN. The open items are listed in `signoff/pending`.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. `signoff` runs the benches at the corners of the specification and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items, which CI prints.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaf cells, compiles the band search, and runs the whole circuit with its logic at tt_025C_1v80, printing its figures |
| `make check` | builds from source, runs the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make sweep` | ring frequency against tail current at every corner, and its plot `doc/tail_sweep.png` |
| `make logic-tb` | a first band-search testbench in Icarus against a behavioural band model; it is not yet the signed-off logic bench |
| `.ci/run` | installs what CI needs and runs `make check` |

One bench at one corner, while you work: `signoff sim signoff/athring.toml BENCH --corner tt_025C_1v80`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols. `bias_cells.py` and `clock_cells.py` type out the regular ones, and are committed beside their output |
| `spice/` | hand-written levels above the leaves: athring_ring_core, athring_vco, athring, athring_tspc_div16, and the co-simulation harness of the band search |
| `rtl/` | band search in SystemVerilog |
| `benches/` | ngspice testbenches, their shared fixture, and `post.py`, which turns their waveforms into figures |
| `athring/` | waveform measurements |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | measurement tests, test inputs in `tests/cases/` |
| `doc/` | design review, design failures, plots |
