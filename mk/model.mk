# the real-number model: a lint of its Verilog, and the trim yield record

MODEL_SOURCES := model/bx_column_rnm.sv rtl/bx_ctrl.sv rtl/bx_reset_sync.sv
MODEL_DIES ?= 10000
MODEL_SEED ?= 1
MODEL_RUN := $(BUILD)/signoff/model_yield
# the sigmas of the offset before trim and of the comparator, and the run that measured them
MODEL_OFFSET_SIGMA_MV ?= 12.1
MODEL_COMPARATOR_SIGMA_MV ?= 1.42
MODEL_SIGMA_RUN ?= clean-clone run of bcc7f95

.PHONY: model-lint model-yield

model-lint:
	verilator --lint-only -Wall --timing --top-module bx_column_rnm $(MODEL_SOURCES)

# the model bench at tt sets the parameters, then one Icarus run trims every die
model-yield: build
	signoff sim signoff/betwixt.toml model --corner tt -j 1 --out $(MODEL_RUN)
	$(PYTHON) scripts/model_yield.py $(MODEL_RUN)/spec/model/tt/command.log --dies $(MODEL_DIES) --seed $(MODEL_SEED) \
	  --offset-sigma-mv $(MODEL_OFFSET_SIGMA_MV) --comparator-sigma-mv $(MODEL_COMPARATOR_SIGMA_MV) \
	  --sigma-source "$(MODEL_SIGMA_RUN)" \
	  --source "signoff sim signoff/betwixt.toml model --corner tt, run on $$(date -u +%Y-%m-%d)" \
	  --command "make model-yield MODEL_DIES=$(MODEL_DIES) MODEL_SEED=$(MODEL_SEED)" > $(BUILD)/model_yield.md
	mv $(BUILD)/model_yield.md doc/model_yield.md
