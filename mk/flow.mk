# flow: the controller through the stock ORFS flow, run by hand

FLOW_RUN_DIR := build/flow

.PHONY: flow
flow:
	@mkdir -p $(FLOW_RUN_DIR)
	env -u SIGNOFF_DIR python3 scripts/flow.py | tee $(FLOW_RUN_DIR)/figures.txt
