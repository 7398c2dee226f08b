ROOT := $(CURDIR)
BUILD ?= build
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VECTORS := column wake supply pd zero startup round

include mk/logic.mk
include mk/layout.mk
include mk/records.mk
include mk/flow.mk
include mk/model.mk

.PHONY: all build test unit generated rules signoff column plots clean

all: build

build: logic layout

unit:
	$(PYTHON) -m unittest discover -s tests -v

# committed generator output must match its generator
generated:
	@mkdir -p $(BUILD)/generated
	$(PYTHON) scripts/gen_trim_dac.py > $(BUILD)/generated/bx_trim_dac.spice
	diff -u cells/bx_trim_dac.spice $(BUILD)/generated/bx_trim_dac.spice
	@for bench in $(VECTORS); do \
	  $(PYTHON) scripts/stimulus.py $$bench $(BUILD)/generated/$$bench.vec > /dev/null && \
	  diff -u bench/stimulus/$$bench.vec $(BUILD)/generated/$$bench.vec || exit 1; \
	done

# the project's own measure of LU.b and the wide-line spaces on the drawn core
rules: layout
	$(PYTHON) scripts/layout_rules.py $(GDS_DIR)/bx_readout.gds

vectors:
	@for bench in $(VECTORS); do $(PYTHON) scripts/stimulus.py $$bench bench/stimulus/$$bench.vec > /dev/null; done
	$(PYTHON) scripts/gen_trim_dac.py > cells/bx_trim_dac.spice

# at most six simulations at once: with eight on the eight cores each took up to about 30% more CPU
# time than alone, which the core-minute budget of CI pays
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(SIGNOFF_JOBS) || status=1; done; \
	echo "== open items (signoff/pending) =="; cat signoff/pending; exit $$status

test: unit generated rules model-lint signoff

# the column at typical: its figures, then the transfer of every sample from the run's log
COLUMN_LOG := $(BUILD)/signoff/column/spec/column/tt/run.log

column: build
	signoff sim signoff/betwixt.toml column --corner tt --out $(BUILD)/signoff/column
	@test -f $(COLUMN_LOG) || { echo "no column log at $(COLUMN_LOG)"; exit 1; }
	@awk 'BEGIN { printf "%8s %9s %8s %12s\n", "sample", "expected", "decoded", "error (step)" } \
	  /^sample / { printf "%8s %9s %8s %12s\n", $$2, $$4, $$6, $$8; rows++ } \
	  /^errors/ { print } END { if (!rows) { print "no samples in the log"; exit 1 } }' $(COLUMN_LOG)

# the datasheet's plots from the output folder of a signoff run (mac, loop and wake benches)
PLOT_RUN ?= $(BUILD)/signoff/betwixt/spec

plots:
	$(PYTHON) scripts/datasheet_plots.py $(PLOT_RUN) doc

clean: logic-clean layout-clean
	rm -rf $(BUILD)
