GDS_DIR := $(BUILD)/gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layout layout-clean

layout: $(GDS_DIR)/bx_readout.gds

$(GDS_DIR)/bx_readout.gds: layout/bx_readout.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(GDS_DIR)
	klayout -zz -r layout/bx_readout.py -rd out=$@

layout-clean:
	rm -f $(GDS_DIR)/bx_readout.gds
