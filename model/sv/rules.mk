PYTHON ?= python3

MODEL_SV := pll_model_pkg bias_model pfd_model cp_model loop_filter_model ring_model divider_model pll_analog
MODEL_SOURCES := $(patsubst %,model/sv/%.sv,$(MODEL_SV))
MODEL_LOGIC := rtl/generated/pll_regs_pkg.sv rtl/generated/pll_regs.sv $(sort $(wildcard rtl/*.sv))
MODEL_LINT := verilator --lint-only -Wall --timing --timescale 1ns/1fs -Imodel/sv

.PHONY: models-lint logic

# the models alone, their harnesses and the logic bench in Verilator; the models and the
# step harness also compile in Icarus
models-lint:
	$(MODEL_LINT) --top-module pll_analog model/sv/lint.vlt $(MODEL_SOURCES)
	$(MODEL_LINT) --top-module step_harness model/sv/lint.vlt $(MODEL_SOURCES) model/sv/step_harness.sv
	$(MODEL_LINT) --top-module charge_harness model/sv/lint.vlt $(MODEL_SOURCES) model/sv/charge_harness.sv
	$(MODEL_LINT) --top-module lock_harness model/sv/lint.vlt rtl/lint.vlt $(MODEL_SOURCES) $(MODEL_LOGIC) model/sv/lock_harness.sv
	$(MODEL_LINT) --top-module logic_tb model/sv/lint.vlt rtl/lint.vlt tb/logic/lint.vlt $(MODEL_SOURCES) $(MODEL_LOGIC) tb/logic/logic_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Imodel/sv -s step_harness -o build/model/step_harness.vvp $(MODEL_SOURCES) model/sv/step_harness.sv
	iverilog -g2012 -Imodel/sv -DMODEL_PRECISION=1ps -DMODEL_PRECISION_S=1.0e-12 -s step_harness \
	  -o build/model/step_harness_1ps.vvp $(MODEL_SOURCES) model/sv/step_harness.sv
	iverilog -g2012 -Imodel/sv -s charge_harness -o build/model/charge_harness.vvp $(MODEL_SOURCES) model/sv/charge_harness.sv

# reset test and the self-checking logic bench on the models with nominal parameters
logic:
	$(PYTHON) bench/logic.py
