# athring build and checks

LEAVES := athring_delay_cell athring_tail_array athring_tail_regulator athring_bias_mirror athring_v2i athring_band_dac athring_cml2cmos athring_cml2cmos_input athring_tspc_div2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_025C_1v80
PYTHON ?= python3
# Debian's interpreter, where the plots find Debian's matplotlib
PLOT_PYTHON ?= /usr/bin/python3

.PHONY: all build netlists core layout layout-png rtl margin plot-tools sim search test check crossings sweep logic logic-tables grid-check datasheet clean

all: build

build: netlists core rtl gates layout

# netlist the xschem leaf cells
netlists:
	scripts/netlist.sh build/xschem $(LEAVES)

# ring core schematic for LVS and simulation: the hand-written level and its three leaves
core: build/netlist/athring_ring_core.spice

build/netlist/athring_ring_core.spice: spice/athring_ring_core.spice netlists
	mkdir -p build/netlist
	cat spice/athring_ring_core.spice build/xschem/athring_delay_cell.spice build/xschem/athring_tail_array.spice build/xschem/athring_tail_regulator.spice > $@

# ring core layout, drawn in Magic from the kit's device generators
layout:
	magic -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc -dnull -noconsole layout/athring_ring_core.tcl < /dev/null

# picture of the drawn ring core for the documentation
layout-png: layout
	klayout -zz -r scripts/plot_layout.py

# compile the band search for co-simulation, with the kit's functional models
# of its clock gates read as libraries, so that only the cells in use load
CELL_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS = -DFUNCTIONAL -DUNIT_DELAY=\#0 -l $(CELL_VERILOG)/primitives.v -l $(CELL_VERILOG)/sky130_fd_sc_hd.v

rtl: build/rtl/athring_band_search.vvp build/rtl/athring_search_probe.vvp

build/rtl/athring_band_search.vvp: rtl/athring_band_search.sv
	mkdir -p build/rtl
	iverilog -g2012 $(CELL_MODELS) -o $@ $<

# the band search inside a probe that brings out its count, for the search benches
build/rtl/athring_search_probe.vvp: benches/search_probe.sv rtl/athring_band_search.sv
	mkdir -p build/rtl
	iverilog -g2012 $(CELL_MODELS) -o $@ $^

# synthesise the band search to kit cells at tt, for the logic's share of the power bench
.PHONY: gates
gates: build/gates/athring_band_search.v

build/gates/athring_band_search.v: rtl/athring_band_search.sv scripts/gate_netlist.py
	$(PYTHON) scripts/gate_netlist.py --out build/gates

# run the whole circuit at one corner and print its figures: the search's
# first trial on transistors, then the override and the hand-over to band 1000
sim: build
	signoff sim signoff/athring.toml search --corner $(CORNER)
	signoff sim signoff/athring.toml top --corner $(CORNER)

# the whole band search at 25 MHz to CAL_DONE at the four corners, outside CI
# (about 100 core-minutes a corner, one core each)
SEARCH_CORNERS ?= tt_025C_1v80,ss_100C_1v71,ff_000C_1v89,ss_000C_1v71
search: build
	signoff sim signoff/athring.toml search_full --corner $(SEARCH_CORNERS) -j 4 --out build/search

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# band DAC schematics from their writer, and the check that the committed ones match it
.PHONY: schematics schematics-check
schematics:
	$(PYTHON) xschem/band_dac_cells.py

schematics-check:
	@tmp=$$(mktemp -d); trap 'rm -rf $$tmp' EXIT; \
	$(PYTHON) xschem/band_dac_cells.py --out $$tmp >/dev/null || exit 1; \
	ls $$tmp/*.sch >/dev/null 2>&1 || { echo "schematics-check: the writer wrote nothing" >&2; exit 1; }; \
	for file in $$tmp/*.sch; do \
	  name=$$(basename $$file); \
	  diff -u xschem/$$name $$file || { echo "schematics-check: xschem/$$name differs from its writer, run make schematics" >&2; exit 1; }; \
	  echo "schematics-check: xschem/$$name matches its writer"; \
	done

# everything CI runs; the configurations run side by side, each into its own
# log, which is printed whole once all have finished, and the behavioural
# view's grid is then held to the model run that they made
check: schematics-check build test
	@mkdir -p build/check; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/check/$$name.log"; \
	  signoff run $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	$(MAKE) --no-print-directory grid-check || failed=1; \
	exit $$failed

# each block's shortest bench at the crossing corners, outside CI
crossings: build
	$(PYTHON) scripts/crossings.py

# ring frequency against tail current at three corners, with its plot
sweep: build plot-tools
	signoff sim signoff/athring.toml tail_sweep --corner ss_100C_1v71,tt_025C_1v80,ff_000C_1v89
	$(PLOT_PYTHON) scripts/plot_sweep.py

# band 15 with 15 fF more on every ring node, and band 0, at every corner
margin: build
	signoff sim signoff/athring.toml load_margin --corner tt_025C_1v80,ss_100C_1v71,ff_000C_1v89,ss_000C_1v71

# band 8 with a 10 mV tone on the supply at 1, 10 and 100 MHz, outside CI
# (about 20 core-minutes, most of it the 2 us record at 1 MHz)
.PHONY: pushing-tone
pushing-tone: build
	signoff sim signoff/athring.toml pushing_tone --corner tt_025C_1v80 --at tone=1meg,10meg,100meg -j 2 --out build/pushing_tone

# model tables and calibration at every corner, read by python3 -m athring.model
.PHONY: model
model: build
	signoff sim signoff/athring.toml model --corner tt_025C_1v80,ss_100C_1v71,ff_000C_1v89,ss_000C_1v71 -j 2

# install matplotlib for the plots, which CI does not make
plot-tools:
	$(PLOT_PYTHON) -c "import matplotlib, numpy" 2>/dev/null || \
	  (apt-get update -qq && apt-get install -y -qq python3-matplotlib python3-numpy)

# band search bench in Icarus, with the reset test and the behavioural view
logic:
	$(PYTHON) benches/logic.py --out build/logic

# band tables of the logic bench and the behavioural view, from the Python
# model, or from the band_steps runs in build/ with LOGIC_SOURCE=runs;
# RUN_NAME names the model run in the grid's header
LOGIC_SOURCE ?= model
logic-tables: export RUN_NAME := $(RUN_NAME)
logic-tables:
	@test "$(LOGIC_SOURCE)" != model || test -n "$$RUN_NAME" || \
	  { echo "name the model run: make logic-tables RUN_NAME='...'" >&2; exit 1; }
	$(PYTHON) scripts/logic_tables.py corners --source $(LOGIC_SOURCE)
	$(PYTHON) scripts/logic_tables.py grid --source $(LOGIC_SOURCE) --run-name "$$RUN_NAME"
	$(PYTHON) scripts/logic_tables.py edges

# the behavioural view's grid against the model run at tt_025C_1v80 that
# signoff run left in build/signoff/athring
grid-check:
	$(PYTHON) scripts/logic_tables.py check-grid --model-runs build/signoff/athring/spec/model

# band search through the OpenROAD flow, into build/flow
.PHONY: flow
flow:
	flow/run.sh

# datasheet tables and plots, and the README's results and bench tables, from
# the runs under build/signoff; RUN_NAME names that run in the documents
# The name goes to the shell through the environment, so that quotes or
# backquotes in it are never run as commands.
datasheet: export RUN_NAME := $(RUN_NAME)
datasheet: plot-tools
	@test -n "$$RUN_NAME" || { echo "name the run: make datasheet RUN_NAME='...'" >&2; exit 1; }
	$(PLOT_PYTHON) scripts/datasheet.py --run "$$RUN_NAME"

clean:
	rm -rf build
