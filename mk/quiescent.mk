# quiescent: the regulating state that the quiescent bench starts from

QUIESCENT_DIR := build/quiescent
QUIESCENT_STATE := benches/quiescent_state.inc

.PHONY: quiescent-state quiescent-wake quiescent-state-check

# The committed state must belong to the controller netlist that the benches
# simulate, or the quiescent bench would start in another circuit's state.
all: quiescent-state-check
quiescent-state-check: $(CTRL_DIR)/ctrl_cells.spice
	python3 scripts/quiescent_state.py check --cells $< --state $(QUIESCENT_STATE)

# Rewrites benches/quiescent_state.inc from a woken run of the harness on kit
# cells at typ (about half an hour of one core). Run it after any change to
# the controller, the analog blocks or the harness, and commit the result.
quiescent-state: $(CTRL_DIR)/ctrl_cells.spice
	@mkdir -p $(QUIESCENT_DIR)
	signoff sim signoff/dldo.toml quiescent_state --corner typ --out $(QUIESCENT_DIR)/state \
		| tee $(QUIESCENT_DIR)/state.log
	python3 scripts/quiescent_state.py write \
		--raw $(QUIESCENT_DIR)/state/spec/quiescent_state/typ/state.raw --cells $< \
		--output $(QUIESCENT_STATE) --block xlatch \
		--run "signoff sim signoff/dldo.toml quiescent_state --corner typ, on the tree of commit $$(git rev-parse --short HEAD)"

# The same harness woken from EN, to compare with the quiescent bench.
quiescent-wake: all
	@mkdir -p $(QUIESCENT_DIR)
	signoff sim signoff/dldo.toml quiescent_wake --corner typ --out $(QUIESCENT_DIR)/wake \
		| tee $(QUIESCENT_DIR)/wake.log
	grep -q '^quiescent_wake typ: .*iq_ua=' $(QUIESCENT_DIR)/wake.log
