ROOT := $(CURDIR)
BUILD ?= build
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VECTORS := column wake supply pd zero startup

include mk/logic.mk

.PHONY: all build test unit generated signoff column clean

all: build

build: logic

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

vectors:
	@for bench in $(VECTORS); do $(PYTHON) scripts/stimulus.py $$bench bench/stimulus/$$bench.vec > /dev/null; done
	$(PYTHON) scripts/gen_trim_dac.py > cells/bx_trim_dac.spice

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== open items (signoff/pending) =="; cat signoff/pending; exit $$status

test: unit generated signoff

# the column at typical: prints the transfer of every sample
column: build
	signoff sim signoff/betwixt.toml column --corner tt

clean: logic-clean
	rm -rf $(BUILD)
