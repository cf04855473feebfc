# Stock OpenROAD flow of the chip sequencer, run from the project root

FLOW_WORK ?= build/flow

.PHONY: flow

flow:
	bash flow/run_flow.sh $(FLOW_WORK)
