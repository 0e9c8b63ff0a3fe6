MODEL_DIR       := build/model
MODEL_PACKAGE   := model/model_params.sv
MODEL_BLOCKS    := $(MODEL_PACKAGE) $(filter-out $(MODEL_PACKAGE) model/tb_step.sv,$(wildcard model/*.sv))
MODEL_RTL       := $(filter-out rtl/mash111_cosim.sv,$(wildcard rtl/*.sv))
# Verilator compiles its hot code at -Os unless told: at -O2 a 40-hop sweep of the model bench ran
# in 13.7 s of CPU instead of 19.1 s, with the same trace to the last digit.
MODEL_VERILATOR := verilator --binary --timing --timescale 1ns/1fs -O2 --build-jobs 4 \
                   -MAKEFLAGS "OPT_FAST=-O2 OPT_GLOBAL=-O2"
# The step bench and the block cases run for seconds in a whole CI run, so their C++ is compiled
# without optimisation: 72 s and 117 s of CPU against 157 s and 364 s at -O2, the step bench's
# 1,920 cycles in 0.9 s against 0.1 s with the same output to the last digit.
BRIEF_VERILATOR := verilator --binary --timing --timescale 1ns/1fs -O2 --build-jobs 4 \
                   -MAKEFLAGS "OPT_FAST=-O0 OPT_GLOBAL=-O0 OPT_SLOW=-O0"

.PHONY: model-sim logic-sim

# MODEL BENCHES
# The control logic's bench comes last, so that the model's own builds do not wait on it.
model-sim: $(MODEL_DIR)/Vtb_step $(MODEL_DIR)/Vmodel_cases $(MODEL_DIR)/Vtb_piafrac

# The logic bench's simulator alone, for a fault on the control logic.
logic-sim: $(MODEL_DIR)/Vtb_piafrac

$(MODEL_DIR)/Vtb_step: $(MODEL_BLOCKS) model/tb_step.sv rtl/mash111.sv
	rm -rf $(MODEL_DIR)/step
	mkdir -p $(MODEL_DIR)
	$(BRIEF_VERILATOR) --top-module tb_step -Mdir $(MODEL_DIR)/step $^
	cp $(MODEL_DIR)/step/Vtb_step $@

$(MODEL_DIR)/Vtb_piafrac: $(MODEL_BLOCKS) $(MODEL_RTL) benches/tb/tb_piafrac.sv
	rm -rf $(MODEL_DIR)/piafrac
	mkdir -p $(MODEL_DIR)
	$(MODEL_VERILATOR) --top-module tb_piafrac -Mdir $(MODEL_DIR)/piafrac $^
	cp $(MODEL_DIR)/piafrac/Vtb_piafrac $@

# BLOCK CASES OF THE MODEL TESTS
$(MODEL_DIR)/Vmodel_cases: $(MODEL_BLOCKS) tests/cases/model_cases.sv
	rm -rf $(MODEL_DIR)/cases
	mkdir -p $(MODEL_DIR)
	$(BRIEF_VERILATOR) --top-module model_cases -Mdir $(MODEL_DIR)/cases $^
	cp $(MODEL_DIR)/cases/Vmodel_cases $@
