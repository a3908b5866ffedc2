XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ellsi_driver ellsi_ref ellsi_sa ellsi_srlatch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists stimulus link test pytest signoff clean

all: netlists stimulus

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

stimulus: build/stimulus/link_data.inc

build/stimulus/link_data.inc: benches/measure/prbs7.py
	@mkdir -p build/stimulus
	$(PYTHON) benches/measure/prbs7.py > $@

link: all
	signoff sim signoff/ellsi.toml link --corner tt --at vl=0.35

pytest:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	signoff run signoff/ellsi.toml

test: all pytest signoff

clean:
	rm -rf build
