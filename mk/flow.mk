FLOW_CORES ?= 2

.PHONY: flow

# the trim logic through the kit's stock ORFS flow; results under build/flow
flow:
	NUM_CORES=$(FLOW_CORES) bash flow/flow.sh
