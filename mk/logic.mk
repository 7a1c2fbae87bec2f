# Trim logic: Icarus testbenches, reset count, the bench around the model and the d_cosim build
# Included by the main Makefile; also runs alone as make -f mk/logic.mk TARGET.

LOGIC_BUILD ?= build/logic
LOGIC_RTL := rtl/dervish_logic.sv
LOGIC_COSIM_RTL := rtl/dervish_cosim.sv
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

.PHONY: logic-test logic-lint logic-reset logic-reset-check cosim-build cosim-check logic-checks
.PHONY: logic-bench logic-bench-build

$(LOGIC_BUILD):
	mkdir -p $@

$(LOGIC_BUILD)/dervish_logic_tb.vvp: $(LOGIC_RTL) tests/logic/dervish_logic_tb.sv | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s dervish_logic_tb -o $@ $^

# vvp exits non-zero through $$fatal when a check fails
logic-test: $(LOGIC_BUILD)/dervish_logic_tb.vvp
	$(VVP) -n $< > $(LOGIC_BUILD)/logic_test.log; status=$$?; cat $(LOGIC_BUILD)/logic_test.log; exit $$status

logic-lint: | $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/lint.log -p 'read_slang $(LOGIC_RTL); synth -top dervish_logic; check -assert'
	$(IVERILOG) -g2012 -Wall -o /dev/null $(LOGIC_RTL) $(LOGIC_COSIM_RTL)

logic-reset:
	bash benches/logic_reset.sh

logic-reset-check:
	bash tests/logic/reset_check.sh

MODEL_RTL := model/dervish_model.sv

$(LOGIC_BUILD)/model_bench.vvp: $(LOGIC_RTL) $(MODEL_RTL) tests/logic/dervish_model_tb.sv | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s dervish_model_tb -o $@ $^

logic-bench-build: $(LOGIC_BUILD)/model_bench.vvp

# reset test and the self-checking bench around the model; fails on any failed check
logic-bench: | $(LOGIC_BUILD)
	@bash benches/logic.sh > $(LOGIC_BUILD)/logic_bench.txt; status=$$?; cat $(LOGIC_BUILD)/logic_bench.txt; \
	  [ $$status -eq 0 ] && grep -qx 'failures = 0' $(LOGIC_BUILD)/logic_bench.txt \
	  && grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/logic_bench.txt

$(LOGIC_BUILD)/dervish_cosim.vvp: $(LOGIC_COSIM_RTL) $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s dervish_cosim -o $@ $^

cosim-build: $(LOGIC_BUILD)/dervish_cosim.vvp

cosim-check:
	bash tests/logic/cosim_check.sh

logic-checks: logic-lint logic-test logic-reset-check logic-bench cosim-check
