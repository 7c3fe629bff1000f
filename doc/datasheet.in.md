# athring datasheet

athring is a self-calibrating differential ring VCO for the clock PLL of an accelerator die, in SKY130 at 1.8 V. It covers 0.8 to 1.4 GHz in 16 bands at every corner, with the ring core drawn and extracted. At start-up a band search in the reference domain picks the band whose frequency at 0.9 V of control voltage is nearest the target, so that the PLL settles with VCTRL between 0.7 and 1.1 V.

The ring has three differential stages. Each takes its primary input from the stage before it and an auxiliary, inverted input from the stage before that, and has a cross-coupled PMOS load beside its diode loads. Each stage's tail carries four times a reference current, the sum of a band current from a 4-bit DAC and a tuning current from a control-voltage-to-current converter, both referenced to a 20 uA bench current through a cascode bias mirror. A replica regulator drives the tails' gate line so that a reference device carries that current at a replica stage's tail voltage, which keeps the tails from following the supply. A CML-to-CMOS buffer drives CLK_OUT, and a TSPC divide-by-16 prescaler drives DIV_OUT.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one supply for analog and logic |
| IBIAS | input | 20 uA bench current into the bias mirror |
| PD | input | High powers the whole IP down to leakage, whatever the other inputs do. Falling acts as a power-up |
| VCTRL | input | Control voltage, 0.5 to 1.3 V, from the loop filter |
| EN | input | High releases the tails. Low stops the ring with its outputs equal, while the bias, DAC and V2I stay settled. CLK_OUT then stops high or low, depending on the ring's last state, and DIV_OUT keeps its level. Use PD where CLK_OUT must stop low |
| RST_N | input | Asynchronous assert, synchronised release |
| REF_CLK | input | 25 MHz reference |
| TARGET[5:0] | input | Target frequency in reference multiples, f = TARGET x 25 MHz (34 to 54 for 0.85 to 1.35 GHz) |
| BAND_OVR, BAND_SET[3:0] | input | BAND_OVR high aborts any search and applies BAND_SET |
| CLK_OUT | output | CMOS clock at the VCO frequency |
| DIV_OUT | output | CLK_OUT divided by 16 |
| BAND[3:0] | output | Band in use |
| CAL_BUSY | output | Search running. Hold VCTRL at 0.9 V while it is high |
| CAL_DONE, CAL_FAIL | output | Search finished, or stopped because no count returned |

## Operation

A search starts when RST_N is released with EN high, when EN rises, when BAND_OVR falls, or when TARGET changes. It waits 100 reference cycles with BAND at 1000, for VCTRL and the filtered bias lines to settle. It then counts DIV_OUT for 32 reference cycles in each trial, so that a count is f x 80 ns against a target count of 2 x TARGET, runs four successive-approximation trials, and keeps the nearer of the two bracketing bands (the lower on a tie). EN falling aborts the search and returns BAND to 1000. A trial whose count does not return within 16 reference cycles aborts it with CAL_FAIL. You release VCTRL to the loop once CAL_DONE rises. The band is chosen for the temperature and supply at the time of the search, and holds until the next search. At the slow corners a band chosen cold can need VCTRL above 1.3 V once the die is hot, and a band chosen hot can stay above its target once the die is cold, whatever VCTRL does. Start a new search (EN low, then high) after a large change of temperature, such as the die's warming from a cold start to full load.

PD high opens the bench current's path inside the bias mirror and sinks IBIAS to VSS, pulls every bias line to its off rail, which turns the tail regulator off and lets a weak pull-down hold the tails' gate line at VSS, clamps the tails as EN low does, opens the feedback of the buffer's and dummies' self-biased inverters with their inputs parked at a rail, holds the divider with CLK_OUT and DIV_OUT low, stops REF_CLK at a kit clock gate and holds the band search in reset, so CAL_BUSY, CAL_DONE and CAL_FAIL are low. PD falling restarts the IP as a power-up: the bias settles within the search's 4 us initial wait, and with EN high a search starts and ends with CAL_DONE.

## Band search on transistors

The row search_count runs the band search's RTL in co-simulation against the VCO with the extracted core from reset release through its first whole trial, with a 100 MHz reference and TARGET 12, which asks for the same 1.2 GHz as 25 MHz with TARGET 48. Its count must lie within one of the model's prediction for band 8 at 0.9 V. The whole search at 25 MHz at the four corners is `make search`, whose results are in the README.

## Supply rejection

The tails' common gate line is driven by an amplifier that holds the reference device's drain at the tail voltage of a replica stage, so the reference current sets the tail current at the tails' own drain voltage, whatever the supply. The loop's gain is probed by double injection at the amplifier's output with every stage held at its DC point, and its crossover lies at 41 to 117 MHz, well above a PLL's bandwidth. The rows supply_pushing, reg_phase_margin, reg_settle, tuning_lag and reg_error below hold it. supply_pushing is missed at the slow corners at 1.71 V, where band 15's tails work in triode for part of each period and follow the supply whatever the gate line does.

## Power

The whole IP's supply power at 1.2 GHz, split by block through an ammeter on each block's supply, with the band search in its state after CAL_DONE. Its counter domain is clock-gated outside a search, so what toggles is the reference domain. The logic's share comes from its gate netlist, with activity from Icarus and power from OpenSTA at the tt Liberty, because the gate netlist on the kit's transistors runs too slowly in ngspice for a whole search. With PD high and REF_CLK running, the gate netlist draws {logic_pd_ua} uA by the same method, most of it in the reference clock gate's own clock input.

{power}

## Results

Every figure on this page comes from {run}, with the ring core simulated as its extracted layout (capacitance only) inside the VCO at every corner, mismatch samples included. The source column says what each figure rests on:

| Source | Meaning |
|---|---|
| extracted core | transistors, with the ring core extracted and the other blocks as schematics with junction areas and estimated route loads (signoff labels such a figure schematic, because some cells of the bench are undrawn) |
| extracted core alone | the drawn core by itself, fed a bench reference current |
| schematic | transistors, schematics only |
| model | the Python model, built at each corner from block simulations on the extracted core |
| model against transistors | the model against one transistor run of the whole VCO |
| RTL in Icarus | the band search's RTL in its self-checking testbench |
| routed logic | the band search after the OpenROAD flow, timed at the sky130_fd_sc_hd slow and fast Liberty corners |

### The whole IP

`signoff/athring.toml` ended SIGNOFF {verdict athring}.

{rows athring}

### The drawn ring core

`signoff/athring_ring_core.toml` ended SIGNOFF {verdict athring_ring_core}. It also holds the core's DRC and LVS.

{rows athring_ring_core}

### Fast and hot at low supply

`signoff/athring_crossings.toml` holds the start-up of band 0 at ff_100C_1v71, the crossing that once failed, with the 15 ns start-up aim and the regulator's error. It ended SIGNOFF {verdict athring_crossings}.

{rows athring_crossings}

## Curves

Frequency against VCTRL for the 16 bands at the three main corners, from the model's tables. The grey band is the calibration's target range.

![Bands](plots/bands_vctrl.png)

Kvco in band 15 for each 0.2 V step, on transistors.

![Kvco](plots/kvco.png)

Start-up by EN from equal outputs 1 mV apart, bands 0 and 15, on transistors.

![Start-up](plots/startup.png)

CLK_OUT duty at 1.2 GHz at each corner, and the mismatch samples at tt_025C_1v80.

![Duty](plots/duty.png)

Final VCTRL of the calibration for each of the 21 targets at each corner, over every band that the count phases allow, from the model.

![Calibration](plots/calibration.png)

Phase noise at 1 MHz from 1.2 GHz, an estimate from .noise: the ring's own term, the tail-current term and their sum, against the -88 dBc/Hz stretch goal.

![Phase noise](plots/phase_noise.png)

The drawn ring core.

![Ring core](athring_ring_core.png)

## Benches

{benches}

The time is the wall time of the bench's runs at tt_025C_1v80 in that run, taken from the file times of each run's folder, with up to eight runs sharing the machine.
