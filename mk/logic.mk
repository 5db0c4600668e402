# logic: the controller's own bench (Verilator) and reset test (Icarus)

.PHONY: logic
logic:
	python3 scripts/logic_bench.py
