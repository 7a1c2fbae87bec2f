# dervish-trim build and simulation targets

CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
CONFIG := signoff/dervish.toml
EXTRA := benches/extra.toml
PYTHON ?= python3

CELLS := th_switch ladder tgmux preamp trimdac strongarm srlatch bias trimref clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# process to the configuration's corner whose models it uses; supply and temperature are set apart
corner_tt := tt
corner_ss := ss_hot
corner_ff := ff_cold
SIM_CORNER = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))
SIM_AT = --at vdd=$(VDD) --at vddd=$(VDD) --at temp=$(TEMP)

.PHONY: all netlist schematics check-generated cosim-link tb testmode slice-dc test signoff clean

all: netlist cosim-link

include mk/logic.mk

# schematics and netlists
schematics:
	$(PYTHON) cells/trimdac.py
	$(PYTHON) cells/cellgen.py $(CELLS:%=cells/%.cell)
	$(PYTHON) spice/adc.py

check-generated: schematics
	git diff --exit-code -- cells spice

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# ngspice lowers the case of the d_cosim file name, so a checkout whose path has capitals
# reaches its compiled logic through a lowercase twin of that path
LOWER_ROOT := $(shell echo '$(CURDIR)' | tr A-Z a-z)
cosim-link: cosim-build
	@if [ '$(LOWER_ROOT)' != '$(CURDIR)' ]; then \
	  mkdir -p '$(LOWER_ROOT)/build' && ln -sfn '$(CURDIR)/build/logic' '$(LOWER_ROOT)/build/logic'; fi

# whole converter on transistors
tb: netlist cosim-link
	signoff sim $(CONFIG) ramp --corner $(SIM_CORNER) $(SIM_AT)
	@grep -h '^thermometer\|^codes' build/signoff/dervish.sim.ramp/spec/ramp/*/post.log
	signoff sim $(CONFIG) sine --corner $(SIM_CORNER) $(SIM_AT)
	@grep -h '^thermometer\|^codes' build/signoff/dervish.sim.sine/spec/sine/*/post.log

testmode: netlist cosim-link
	signoff sim $(EXTRA) testmode --corner $(SIM_CORNER) $(SIM_AT)

slice-dc: netlist
	signoff sim $(EXTRA) slice_dc --corner tt --at temp=-40,27,85

# tests of the measurement code and the logic
test: cosim-link
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-checks

signoff: netlist cosim-link
	signoff run $(CONFIG)

clean:
	rm -rf build spec
