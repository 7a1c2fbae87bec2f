# dervish-trim build and simulation targets

CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
CONFIG := signoff/dervish.toml
EXTRA := benches/extra.toml
PYTHON ?= python3

# The kit's ngspice start-up file and xschemrc read the kit's name from PDK. It is set outright,
# since a machine's environment may name another kit and ?= would keep that one.
override export PDK := ihp-sg13g2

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
SIM_POINT = corner $(SIM_CORNER), $(VDD) V, $(TEMP) C

# A bench runs for minutes without a word, so every signoff run is framed by two lines with the
# time: $(call timed,WHAT,COMMAND) prints them around COMMAND and leaves its exit status in status.
now = $$(date '+%F %T')
timed = echo "[$(now)] start $(1)"; status=0; $(2) || status=$$?; \
	echo "[$(now)] end $(1), exit $$status"

.PHONY: all netlist schematics check-generated cosim-link tb testmode slice-dc test signoff clean
.PHONY: stress mc crossings model-fit sndr flow results

all: netlist cosim-link slice-pex

include mk/logic.mk

# a failed recipe leaves no half-made file behind for the next make to trust
.DELETE_ON_ERROR:

# what every converter bench simulates: leaf netlists, the extracted slice and the compiled logic
SIM_INPUTS = $(NETLISTS) build/layout/slice_pex.spice $(LOGIC_BUILD)/dervish_cosim.vvp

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
TB_RUN = signoff sim $(CONFIG) $(1) --corner $(SIM_CORNER) $(SIM_AT) --out build/tb/$(1)
tb: $(SIM_INPUTS) cosim-link
	@$(call timed,ramp at $(SIM_POINT),$(call TB_RUN,ramp)); \
	grep -h '^thermometer\|^codes\|^ideal' build/tb/ramp/spec/ramp/*/post.log || status=1; exit $$status
	@$(call timed,sine at $(SIM_POINT),$(call TB_RUN,sine)); \
	grep -h '^thermometer\|^codes\|^ideal' build/tb/sine/spec/sine/*/post.log || status=1; exit $$status

TESTMODE_RUN = signoff sim $(EXTRA) testmode --corner $(SIM_CORNER) $(SIM_AT) --out build/testmode
testmode: $(SIM_INPUTS) cosim-link
	@$(call timed,testmode at $(SIM_POINT),$(TESTMODE_RUN)); \
	cat build/testmode/spec/testmode/*/post.log || status=1; exit $$status

SLICE_DC_RUN = signoff sim $(EXTRA) slice_dc --corner tt --at temp=-40,27,85 --out build/slice_dc
slice-dc: $(NETLISTS) build/layout/slice_pex.spice
	@$(call timed,slice_dc at corner tt from -40 to 85 C,$(SLICE_DC_RUN)); exit $$status

# tests of the measurement code and the logic
test: cosim-link
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-checks

# device voltages of the whole converter with 100 mV of overrange, at ff 1.32 V cold and hot
stress: $(SIM_INPUTS) cosim-link
	@mkdir -p build/stress
	@status=0; for point in "ff_cold" "ff_hot --at temp=85"; do \
	  set -- $$point; \
	  echo "[$(now)] start stress $$1 (corner ff_cold $$2 $$3)"; \
	  signoff sim $(EXTRA) stress --corner ff_cold $$2 $$3 --out build/stress/$$1 > build/stress/$$1.log 2>&1; \
	  run=$$?; [ $$run -eq 0 ] || status=1; \
	  echo "[$(now)] end stress $$1 (corner ff_cold $$2 $$3), exit $$run"; \
	  cat build/stress/$$1.log; \
	done; exit $$status

# fixed-seed mismatch of slice 1 before and after trim
MC_SAMPLES ?= 50
MC_RUN := signoff sim $(EXTRA) mc --corner tt --samples $(MC_SAMPLES) -j 4 --out build/mc/tt
mc: $(SIM_INPUTS) cosim-link
	@mkdir -p build/mc
	@status=0; echo "[$(now)] start mc at corner tt, $(MC_SAMPLES) samples"; \
	$(MC_RUN) > build/mc/tt.log 2>&1 || status=$$?; \
	echo "[$(now)] end mc at corner tt, $(MC_SAMPLES) samples, exit $$status"; cat build/mc/tt.log; \
	$(PYTHON) tools/mc_report.py build/mc/tt --command '$(MC_RUN)' --markdown doc/mc.md --plot doc/mc.png || status=1; \
	exit $$status

# shortest bench of each block at the crossings of process, supply, temperature and passives
CROSSINGS := ss_cold_hv ff_hot_lv ss_bcs ff_wcs
CROSSINGS_JOBS ?= 4
crossings: $(SIM_INPUTS) cosim-link
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  echo "[$(now)] start decision track startup ramp at corner $$corner"; \
	  signoff sim benches/crossings.toml decision track startup ramp --corner $$corner -j $(CROSSINGS_JOBS) \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  run=$$?; [ $$run -eq 0 ] || status=1; \
	  echo "[$(now)] end decision track startup ramp at corner $$corner, exit $$run"; \
	  cat build/crossings/$$corner.log; \
	done; exit $$status

# drawn slice: GDS, the project's own rule checks, and the LVS schematic without wire loads
SLICE_LEAVES := tgmux preamp trimdac strongarm srlatch
SLICE_PYTHON := $(or $(PYTHON_EXE),python3)
LAYOUT_SCRIPTS := $(wildcard layout/*.py)
.PHONY: slice-gds slice-pex slice-plot

build/layout/slice_lvs.spice: spice/slice.sp $(SLICE_LEAVES:%=build/netlist/%.spice)
	@mkdir -p build/layout
	grep -hiv '^cw_' $(SLICE_LEAVES:%=build/netlist/%.spice) > $@.tmp
	cat spice/slice.sp >> $@.tmp
	mv $@.tmp $@

build/layout/slice.gds: $(LAYOUT_SCRIPTS) tools/rules.py
	@mkdir -p build/layout
	$(SLICE_PYTHON) layout/slice.py $@
	$(SLICE_PYTHON) tools/rules.py $@

slice-gds: build/layout/slice.gds build/layout/slice_lvs.spice

# Magic's netlist has one device for each finger; the merged one has one for each device.
# The bench netlists of ladder and clkgen only have to exist, since slice.toml includes them.
SLICE_EXTRACT = signoff extract -D merged= --to build/layout/magic --out build/layout/extract signoff/slice.toml slice
SLICE_CHECK = signoff run signoff/slice.toml --only drc,lvs,pex
build/layout/slice_pex.spice: build/layout/slice.gds build/layout/slice_lvs.spice signoff/slice.toml $(LAYOUT_SCRIPTS) \
  | build/netlist/ladder.spice build/netlist/clkgen.spice
	@$(call timed,extraction of the slice,$(SLICE_EXTRACT)); exit $$status
	$(PYTHON) layout/merge_fingers.py build/layout/magic/slice.spice $@
	@$(call timed,DRC LVS and extraction check of the slice,$(SLICE_CHECK)); exit $$status

slice-pex: build/layout/slice_pex.spice

slice-plot: build/layout/slice.gds
	$(PYTHON) layout/plot.py build/layout/slice.gds doc/slice_layout.png

# real-number model: the fit at one corner, then long records on it
MODEL_DIR = build/model/$(SIM_CORNER)
MODEL_RUN = signoff sim $(CONFIG) model --corner $(1) --samples 0 --out build/model/$(1)
define model_fit
@mkdir -p build/model/$(1)
@status=0; echo "[$(now)] start model at corner $(1)"; \
$(call MODEL_RUN,$(1)) > build/model/$(1).log 2>&1 || status=$$?; \
echo "[$(now)] end model at corner $(1), exit $$status"; cat build/model/$(1).log; \
cp build/model/$(1)/spec/model/$(1)/model.params build/model/$(1)/spec/model/$(1)/model_codes.txt \
  build/model/$(1)/spec/model/$(1)/model_decision.json build/model/$(1)/ || status=1; \
grep -h '^fit_' build/model/$(1)/spec/model/$(1)/command.log || status=1; \
echo "parameters in build/model/$(1)/model.params"; exit $$status
endef

model-fit: $(SIM_INPUTS) cosim-link
	$(call model_fit,$(SIM_CORNER))

# make sndr fits the model first when this corner has no fit yet
build/model/%/model.params: $(SIM_INPUTS) tools/model_bench.py $(wildcard model/*.sv) | cosim-link
	$(call model_fit,$*)

sndr: $(MODEL_DIR)/model.params
	$(PYTHON) tools/sndr_sweep.py $(MODEL_DIR)/model.params $(MODEL_DIR)/model_codes.txt \
	  --folder $(MODEL_DIR)/records --run '$(call MODEL_RUN,$(SIM_CORNER))' --commit $$(git rev-parse --short HEAD) \
	  --markdown doc/sndr_$(SIM_CORNER).md --plot doc/sndr_$(SIM_CORNER).png

# dervish_logic through the stock OpenROAD flow, timed at slow and fast (build/flow)
flow:
	bash flow/run.sh

signoff: $(SIM_INPUTS) cosim-link
	@$(call timed,signoff run $(CONFIG),signoff run $(CONFIG)); exit $$status

# the results table in README and the datasheet, from the last signoff run of this checkout
results:
	$(PYTHON) tools/results_table.py build/signoff/dervish/spec/values.csv README.md doc/datasheet.md \
	  --config $(CONFIG) --commit $$(git rev-parse --short HEAD) --command 'signoff run $(CONFIG)'

clean:
	rm -rf build spec
