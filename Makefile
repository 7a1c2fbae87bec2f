# dervish-trim build and simulation targets

CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
CONFIG := signoff/dervish.toml
EXTRA := benches/extra.toml
PYTHON ?= python3

# the kit's ngspice start-up file and xschemrc read the kit's name from PDK
export PDK ?= ihp-sg13g2

CELLS := th_switch ladder tgmux preamp trimdac strongarm srlatch bias trimref clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# process to the configuration's corner whose models it uses; supply and temperature are set apart
corner_tt := tt
corner_ss := ss_hot
corner_ff := ff_cold
corner_ss_hot := ss_hot
corner_ss_cold := ss_cold
corner_ff_cold := ff_cold
SIM_CORNER = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss, ff, ss_hot, ss_cold or ff_cold))
SIM_AT = --at vdd=$(VDD) --at vddd=$(VDD) --at temp=$(TEMP)

.PHONY: all netlist schematics check-generated cosim-link tb testmode slice-dc test signoff clean
.PHONY: stress mc crossings model-fit sndr flow

all: netlist cosim-link

include mk/logic.mk

# schematics and netlists
schematics:
	$(PYTHON) cells/trimdac.py
	$(PYTHON) spice/adc.py

check-generated: schematics
	git diff --exit-code -- cells/trimdac.sch spice/adc.sp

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

# device voltages of the whole converter with 100 mV of overrange, at ff 1.32 V cold and hot
stress: netlist cosim-link
	@mkdir -p build/stress
	@status=0; for point in "ff_cold" "ff_hot --at temp=85"; do \
	  set -- $$point; \
	  signoff sim $(EXTRA) stress --corner ff_cold $$2 $$3 --out build/stress/$$1 > build/stress/$$1.log 2>&1 || status=1; \
	  cat build/stress/$$1.log; \
	done; exit $$status

# fixed-seed mismatch of slice 1 before and after trim
MC_SAMPLES ?= 50
MC_RUN := signoff sim $(EXTRA) mc --corner tt --samples $(MC_SAMPLES) -j 4 --out build/mc/tt
mc: netlist cosim-link
	@mkdir -p build/mc
	@status=0; $(MC_RUN) > build/mc/tt.log 2>&1 || status=1; cat build/mc/tt.log; \
	$(PYTHON) tools/mc_report.py build/mc/tt --command '$(MC_RUN)' --markdown doc/mc.md --plot doc/mc.png || status=1; \
	exit $$status

# shortest bench of each block at the crossings of process, supply, temperature and passives
CROSSINGS := ss_cold_hv ff_hot_lv ss_bcs ff_wcs
CROSSINGS_JOBS ?= 4
crossings: netlist cosim-link
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml decision track startup ramp --corner $$corner -j $(CROSSINGS_JOBS) \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
	  cat build/crossings/$$corner.log; \
	done; exit $$status

# drawn slice: GDS, the project's own rule checks, and the LVS schematic without wire loads
SLICE_LEAVES := tgmux preamp trimdac strongarm srlatch
SLICE_PYTHON := $(or $(PYTHON_EXE),python3)
.PHONY: slice-gds slice-pex slice-plot

build/layout/slice_lvs.spice: spice/slice.sp $(SLICE_LEAVES:%=build/netlist/%.spice)
	@mkdir -p build/layout
	grep -hiv '^cw_' $(SLICE_LEAVES:%=build/netlist/%.spice) > $@.tmp
	cat spice/slice.sp >> $@.tmp
	mv $@.tmp $@

slice-gds: build/layout/slice_lvs.spice
	$(SLICE_PYTHON) layout/slice.py build/layout/slice.gds
	$(SLICE_PYTHON) tools/rules.py build/layout/slice.gds

# Magic's netlist has one device for each finger; the merged one has one for each device
slice-pex: slice-gds
	signoff extract -D merged= --to build/layout/magic --out build/layout/extract signoff/slice.toml slice
	$(PYTHON) layout/merge_fingers.py build/layout/magic/slice.spice build/layout/slice_pex.spice
	signoff run signoff/slice.toml --only drc,lvs,pex

slice-plot: slice-gds
	$(PYTHON) layout/plot.py build/layout/slice.gds doc/slice_layout.png

# real-number model: the fit at one corner, then long records on it
MODEL_DIR = build/model/$(SIM_CORNER)
MODEL_RUN = signoff sim $(CONFIG) model --corner $(SIM_CORNER) --samples 0 --out $(MODEL_DIR)
model-fit: netlist cosim-link
	@mkdir -p $(MODEL_DIR)
	@status=0; $(MODEL_RUN) > $(MODEL_DIR).log 2>&1 || status=1; cat $(MODEL_DIR).log; \
	cp $(MODEL_DIR)/spec/model/$(SIM_CORNER)/model.params $(MODEL_DIR)/spec/model/$(SIM_CORNER)/model_codes.txt \
	  $(MODEL_DIR)/spec/model/$(SIM_CORNER)/model_decision.json $(MODEL_DIR)/ || status=1; \
	grep -h '^fit_' $(MODEL_DIR)/spec/model/$(SIM_CORNER)/command.log || status=1; \
	echo "parameters in $(MODEL_DIR)/model.params"; exit $$status

sndr:
	@test -f $(MODEL_DIR)/model.params || { echo "no fit at $(SIM_CORNER): run make model-fit CORNER=$(CORNER) first"; exit 1; }
	$(PYTHON) tools/sndr_sweep.py $(MODEL_DIR)/model.params $(MODEL_DIR)/model_codes.txt \
	  --folder $(MODEL_DIR)/records --run '$(MODEL_RUN)' --commit $$(git rev-parse --short HEAD) \
	  --markdown doc/sndr_$(SIM_CORNER).md --plot doc/sndr_$(SIM_CORNER).png

# dervish_logic through the stock OpenROAD flow, timed at slow and fast (build/flow)
flow:
	bash flow/run.sh

signoff: netlist cosim-link
	signoff run $(CONFIG)

clean:
	rm -rf build spec
