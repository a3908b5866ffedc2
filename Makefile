XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ellsi_driver ellsi_ref ellsi_sa ellsi_srlatch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# ngspice runs at once in every target that starts several (one thread each)
JOBS ?= $(shell nproc)

.PHONY: all netlists stimulus logic layout layout-picture link test pytest signoff clean crossings phase-sweep test-mode \
	model-record datasheet-plots noise energy-split energy-corners

all: netlists stimulus logic layout

netlists: $(NETLISTS) $(CELLS:%=build/cells/%.spice)

# xschem refuses to run without a settings folder, and CI starts with an empty HOME
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# plain subcircuits for hand runs of ngspice outside signoff
build/cells/%.spice: build/xschem/%.spice
	@mkdir -p build/cells
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $< > $@

stimulus: build/stimulus/link_data.inc build/stimulus/bus_data.inc

build/stimulus/link_data.inc: benches/measure/prbs7.py
	@mkdir -p build/stimulus
	$(PYTHON) benches/measure/prbs7.py > $@

build/stimulus/bus_data.inc: benches/measure/prbs7.py
	@mkdir -p build/stimulus
	$(PYTHON) benches/measure/prbs7.py --bus > $@

# self-test logic of each end of the link and of the bus, synthesised on sky130_fd_sc_hd for the
# transistor benches
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := $(wildcard rtl/*.sv)
LOGIC := ellsi_tx_logic ellsi_rx_logic ellsi_bus_tx_logic ellsi_bus_rx_logic

logic: $(LOGIC:%=build/logic/%.json) $(LOGIC:%=build/logic/%.spice) $(LOGIC:%=build/logic/%_mission.spice)

# Yosys's abc hangs with a long TMPDIR. The multi-supply cells and probes are kept out, as the
# stock flow keeps them out.
build/logic/%.json: $(RTL)
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/$*.log -p "read_liberty -lib $(LIBERTY); \
		read_slang $(RTL) --top $*; synth -top $* -flatten; \
		dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
		abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean -purge; rename -enumerate; stat -liberty $(LIBERTY); \
		write_verilog -noattr build/logic/$*.v; write_json $@"

build/logic/%.spice: build/logic/%.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $* $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

# the link bench's netlists: only the cells on the mission ports, the rest tied at its level in
# mission mode (test_en and test_rst_n low)
MISSION_PORTS := din,d,clk_tx,clk_rx,dout
MISSION_STATE := test_en=0,test_rst_n=0

build/logic/%_mission.spice: build/logic/%.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $* $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@ \
		--mission $(MISSION_PORTS) --hold $(MISSION_STATE) \
		--models $(KIT_CELLS)/verilog/primitives.v $(KIT_CELLS)/verilog/sky130_fd_sc_hd.v

layout: build/layout/ellsi_rx_core.gds build/layout/ellsi_lane.gds build/layout/ellsi_driver.gds

# Magic writes the device subcells beside the top cell, so it runs in build/layout. The folder
# starts empty, because Magic would load an old .mag of the same name and draw over it.
build/layout/ellsi_rx_core.gds: layout/ellsi_rx_core.tcl layout/ellsi_draw.tcl layout/ellsi_ref.tcl layout/ellsi_lane.tcl \
		layout/ellsi_sa.tcl layout/ellsi_srlatch.tcl
	rm -rf build/layout
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ellsi_rx_core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@
	@test -s build/layout/ellsi_rx_core.lef

# the bus's lane and reference cells, from the .mag files that the core's run leaves
build/layout/ellsi_lane.gds: build/layout/ellsi_rx_core.gds layout/ellsi_cells.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ellsi_cells.tcl > cells.log 2>&1 \
		|| { tail -20 cells.log; exit 1; }
	@test -s $@
	@test -s build/layout/ellsi_ref.gds

# The driver runs in the same folder after the core's rule, which empties it, and leaves the core's
# .mag files alone. Its own old .mag goes first, for the reason above.
build/layout/ellsi_driver.gds: layout/ellsi_driver.tcl layout/ellsi_draw.tcl build/layout/ellsi_rx_core.gds
	rm -f build/layout/ellsi_driver.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ellsi_driver.tcl > driver.log 2>&1 \
		|| { tail -20 driver.log; exit 1; }
	@test -s $@
	@test -s build/layout/ellsi_driver.lef

# the README's pictures of the core and the driver; $(PYTHON_EXE) has KLayout's module
layout-picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ellsi_rx_core.gds doc/ellsi_rx_core.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ellsi_driver.gds doc/ellsi_driver.png

link: all
	signoff sim signoff/ellsi.toml link --corner tt --at vl=0.35

pytest:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# Every configuration runs to its verdict, and any FAIL or ERROR fails the target. With four cores
# or more the bus's configuration runs beside the others on five eighths of them, about its share
# of the runs, and its output follows theirs; with fewer, one configuration after another takes
# every core. The link's and the bus's runs are then read to confirm that they simulated the
# extracted core, lanes, reference and driver.
BUS_CONFIG := signoff/ellsi_bus.toml

signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	@status=0; \
	if [ $(JOBS) -ge 4 ]; then \
		bus_jobs=$$(( $(JOBS) * 5 / 8 )); other_jobs=$$(( $(JOBS) - bus_jobs )); \
		mkdir -p build/signoff; \
		echo "== signoff run $(BUS_CONFIG) -j $$bus_jobs, beside the others"; \
		signoff run $(BUS_CONFIG) -j $$bus_jobs > build/signoff/bus_run.log 2>&1 & bus=$$!; \
		for config in $(filter-out $(BUS_CONFIG),$(CONFIGS)); do \
			echo "== signoff run $$config -j $$other_jobs"; \
			signoff run $$config -j $$other_jobs || status=1; \
		done; \
		wait $$bus || status=1; \
		echo "== signoff run $(BUS_CONFIG) -j $$bus_jobs"; cat build/signoff/bus_run.log; \
	else \
		for config in $(CONFIGS); do \
			echo "== signoff run $$config -j $(JOBS)"; \
			signoff run $$config -j $(JOBS) || status=1; \
		done; \
	fi; \
	$(PYTHON) scripts/check_extracted.py build/signoff/ellsi/spec ellsi_rx_core ellsi_ref ellsi_sa ellsi_srlatch \
		|| status=1; \
	$(PYTHON) scripts/check_extracted.py build/signoff/ellsi_bus/spec ellsi_lane ellsi_sa ellsi_srlatch \
		|| status=1; \
	$(PYTHON) scripts/check_extracted.py build/signoff/ellsi_bus/spec ellsi_ref || status=1; \
	$(PYTHON) scripts/check_extracted.py build/signoff/ellsi/spec ellsi_driver || status=1; \
	$(PYTHON) scripts/check_extracted.py build/signoff/ellsi_bus/spec ellsi_driver || status=1; \
	exit $$status

test: all pytest signoff

clean:
	rm -rf build


# one run of each block's shortest bench at each crossing, outside CI; every bench runs even
# when an earlier one misses a row
CROSSINGS := ff_hot_low_supply,ss_cold_crossing,ss_low_passives,ff_high_passives,tt_low_passives,tt_high_passives

crossings: all
	status=0; \
	signoff sim benches/crossings.toml decide --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/decide || status=1; \
	signoff sim benches/crossings.toml idle --corner $(CROSSINGS) --at vl=0.60 -j $(JOBS) --out build/crossings/idle || status=1; \
	signoff sim benches/crossings.toml link --corner $(CROSSINGS) --at vl=0.35,0.60 -j $(JOBS) --out build/crossings/link || status=1; \
	exit $$status

# the clk_rx phase sweep on the extracted core, outside CI; the link deck's max_step and bypass
# parameters set the step of each stage
phase-sweep: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/phase_sweep.py --jobs $(JOBS)

# the self-test on transistors with test_rst_n released at the earliest time the tester
# procedure allows, at tt and ss_cold and at both tester VL values, outside CI
test-mode: all
	signoff sim benches/test_mode.toml test_mode --corner tt,ss_cold --at vl=0.35,0.60 -j $(JOBS) --out build/test_mode

# long PRBS7 record of the link model against VL at every corner, outside CI (doc/model_record.md)
model-record: all
	$(PYTHON) scripts/model_record.py --jobs $(JOBS)

# The datasheet's plots from recorded runs, outside CI. ENERGY_RUN is an energy run at tt over VL
# (make energy-corners), OFFSET_RUN any run that holds the offset bench's samples, a whole sign-off
# run by default, and PLOT_SOURCE names their commands and commit for the PNGs' text.
OFFSET_RUN ?= build/signoff/ellsi

datasheet-plots:
	@test -n "$(ENERGY_RUN)" || { echo "datasheet-plots: give ENERGY_RUN, an energy run at tt over VL" >&2; exit 1; }
	@test -n "$(PLOT_SOURCE)" || { echo "datasheet-plots: give PLOT_SOURCE, the runs' commands and commit" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/datasheet_plots.py --energy $(ENERGY_RUN) --offset $(OFFSET_RUN) \
		--out doc --source "$(PLOT_SOURCE)"

# input-referred noise of the StrongARM from .noise at every corner, outside CI
noise: netlists
	signoff sim benches/noise.toml noise --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) --out build/noise

# Energy per bit of each part of the macro at tt and VL 0.40 V, outside CI, at the energy bench's
# 20 ns largest step.
energy-split: all
	signoff sim benches/energy_split.toml energy_split --corner tt --at vl=0.40 --at max_step=20n \
		--out build/energy_split

# The whole macro at every corner and at VL 0.35, 0.40 and 0.60 V, outside CI, at the energy
# bench's 20 ns largest step (doc/design_notes.md).
energy-corners: all
	signoff sim signoff/ellsi.toml energy --corner tt,ss_cold,ss_hot,ff_hot --at vl=0.35,0.40,0.60 \
		--at max_step=20n -j $(JOBS) --out build/energy_corners
