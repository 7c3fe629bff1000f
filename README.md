# athring

athring is a self-calibrating differential ring VCO for the clock PLL of an accelerator die, in SKY130 at 1.8 V. It covers 0.8 to 1.4 GHz in 16 bands. A start-up band search picks the band whose frequency at 0.9 V of control voltage is nearest the target, so that the PLL settles with its control voltage mid-range.

The oscillator is a three-stage multiple-pass ring. Each stage takes its primary input from the stage before it and an auxiliary, inverted input from the stage before that, and has a cross-coupled PMOS regenerative load beside diode loads. The tail current of each stage is four times a reference current, which is the sum of a band current from a 4-bit binary-weighted DAC and a tuning current from a control-voltage-to-current converter (V2I). Both are referenced to a 20 uA bench current through a cascode bias mirror, which removes most of the process spread of a free-running ring.

```
IBIAS 20 uA -> bias_mirror --vbp/vbpc (RC filtered)--> band_dac, v2i
                           --vbn--> cml2cmos and its two dummy input stages
VCTRL ------------------------------> v2i ---------+ tuning current
BAND[3:0] (kit buffers) ----------> band_dac ------+ band current
                                                   v
                 tail_array: reference diode, 3 tails of 4 units, EN clamp
                                                   v
                 ring_core: 3 x delay_cell, primary and auxiliary inputs
                 stage 3 -> cml2cmos -> CLK_OUT -> tspc_div16 -> DIV_OUT
                 stages 1, 2 -> dummy cml2cmos input stages
DIV_OUT, REF_CLK, RST_N, EN, TARGET, BAND_OVR -> band_search -> BAND, CAL_BUSY, CAL_DONE, CAL_FAIL
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one supply for analog and logic |
| IBIAS | input | 20 uA bench current into the bias mirror. Removing it powers the IP down. It must flow for 4 us before RST_N is released or EN rises, which the search's initial wait provides |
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

RESULTS_TABLE

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. `signoff` runs the benches at the corners of the specification and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items, which CI prints.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaf cells, compiles the band search, and runs the whole circuit with its logic at tt_025C_1v80, printing its figures |
| `make check` | builds from source, runs the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make sweep` | ring frequency against tail current at every corner, and its plot `doc/tail_sweep.png` |
| `.ci/run` | installs what CI needs and runs `make check` |

One bench at one corner, while you work: `signoff sim signoff/athring.toml BENCH --corner tt_025C_1v80`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols. `bias_cells.py` and `clock_cells.py` type out the regular ones, and are committed beside their output |
| `spice/` | hand-written levels above the leaves: ring_core, vco, athring, tspc_div16, and the co-simulation harness of the band search |
| `rtl/` | band search in SystemVerilog |
| `benches/` | ngspice testbenches, their shared fixture, and `post.py`, which turns their waveforms into figures |
| `athring/` | waveform measurements |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | measurement tests, test inputs in `tests/cases/` |
| `doc/` | design review, design failures, plots |
