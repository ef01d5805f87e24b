BUILD ?= build
RTL_BUILD := $(BUILD)/rtl

IVERILOG ?= iverilog
VVP ?= vvp

# The d_cosim shim finds the single top module through VPI, so the
# co-simulation image holds pa_ctrl alone.
RTL_SOURCES := rtl/pa_ctrl.sv
RTL_TB := rtl/tb/pa_ctrl_directed_tb.sv

.PHONY: rtl rtl-test logic reset flow

rtl: $(RTL_BUILD)/pa_ctrl.vvp

$(RTL_BUILD)/pa_ctrl.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ $(RTL_SOURCES)

rtl-test: $(RTL_BUILD)/pa_ctrl_directed_tb.vvp
	$(VVP) -n $< > $(RTL_BUILD)/pa_ctrl_directed_tb.log; status=$$?; \
	cat $(RTL_BUILD)/pa_ctrl_directed_tb.log; \
	test $$status -eq 0 && ! grep -q '^FAIL' $(RTL_BUILD)/pa_ctrl_directed_tb.log

$(RTL_BUILD)/pa_ctrl_directed_tb.vvp: $(RTL_SOURCES) $(RTL_TB) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ $(RTL_SOURCES) $(RTL_TB)

$(RTL_BUILD):
	mkdir -p $@

# Self-checking bench and reset test, compiled afresh on every run so that a patched copy of the
# RTL is the one simulated. Failures are counted in the printed figures, not in the exit status.
logic reset: | $(RTL_BUILD)
	@$(IVERILOG) -g2012 -o $(RTL_BUILD)/pa_ctrl_$@_tb.vvp $(RTL_SOURCES) rtl/tb/pa_ctrl_$@_tb.sv
	@$(VVP) -n $(RTL_BUILD)/pa_ctrl_$@_tb.vvp

# Stock OpenROAD flow at the slow and fast corners
flow:
	flow/run.sh
