# blocks: block benches at the corner crossings, and a long offset run

BLOCKS_DIR := build/blocks
BLOCKS_BENCHES := lsb lttc_delay offset
BLOCKS_SIM := signoff sim $(BLOCKS_DIR)/crossings.toml -j 2

.PHONY: crossings crossings-wakeup offset300

# crossing configuration
# signoff sim --at takes res and cap as deck parameters, not as model corners, so the
# passives crossed against process need corners of their own. The file stays out of
# signoff/ because CI runs every configuration there.
define BLOCKS_CROSSINGS_TOML
include = "signoff/dldo.toml"

[[corner]]
name = "slow_cold_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "slow_hot_bcs"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_cold_wcs"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
endef
export BLOCKS_CROSSINGS_TOML

$(BLOCKS_DIR)/crossings.toml: mk/blocks.mk
	@mkdir -p $(BLOCKS_DIR)
	printf '%s\n' "$$BLOCKS_CROSSINGS_TOML" > $@
	signoff validate $@

# locked corners, then ss at 1.32 V, ff at 1.08 V and the crossed passives
# The offset bench runs once without mismatch, then as 30 samples.
crossings: $(BLOCKS_DIR)/crossings.toml crossings-wakeup
	$(BLOCKS_SIM) $(BLOCKS_BENCHES) --samples 0 --corner typ,slow_cold,slow_hot,fast_cold,fast_hot \
		--out $(BLOCKS_DIR)/locked | tee $(BLOCKS_DIR)/locked.log
	$(BLOCKS_SIM) $(BLOCKS_BENCHES) --samples 0 --corner slow_cold,slow_hot --at vdd=1.32 \
		--out $(BLOCKS_DIR)/slow_1v32 | tee $(BLOCKS_DIR)/slow_1v32.log
	$(BLOCKS_SIM) $(BLOCKS_BENCHES) --samples 0 --corner fast_cold,fast_hot --at vdd=1.08 \
		--out $(BLOCKS_DIR)/fast_1v08 | tee $(BLOCKS_DIR)/fast_1v08.log
	$(BLOCKS_SIM) $(BLOCKS_BENCHES) --samples 0 --corner slow_cold_bcs,slow_hot_bcs,fast_cold_wcs,fast_hot_wcs \
		--out $(BLOCKS_DIR)/passives | tee $(BLOCKS_DIR)/passives.log
	$(BLOCKS_SIM) offset --corner typ,slow_cold,slow_hot,fast_cold,fast_hot \
		--out $(BLOCKS_DIR)/locked_samples | tee $(BLOCKS_DIR)/locked_samples.log
	$(BLOCKS_SIM) offset --corner slow_cold,slow_hot --at vdd=1.32 \
		--out $(BLOCKS_DIR)/slow_1v32_samples | tee $(BLOCKS_DIR)/slow_1v32_samples.log
	$(BLOCKS_SIM) offset --corner fast_cold,fast_hot --at vdd=1.08 \
		--out $(BLOCKS_DIR)/fast_1v08_samples | tee $(BLOCKS_DIR)/fast_1v08_samples.log
	$(BLOCKS_SIM) offset --corner slow_cold_bcs,slow_hot_bcs,fast_cold_wcs,fast_hot_wcs \
		--out $(BLOCKS_DIR)/passives_samples | tee $(BLOCKS_DIR)/passives_samples.log

# wakeup bench over load at the supply crossings, each entry CORNERS@VDD
WAKEUP_DIR := $(BLOCKS_DIR)/wakeup
WAKEUP_LOADS := 0,0.5m,1m,1.5m,2m,2.5m,3m,3.5m,4m
WAKEUP_CROSSINGS := slow_cold,slow_hot@1.32 fast_cold,fast_hot@1.08
WAKEUP_DOC := doc/blocks.rst
WAKEUP_JOBS ?= 2

# A run without a figure must not stop the others (a no-load wake-up can rest
# above the band past the end of the run), so signoff's exit status is ignored
# here and the script lists those runs. It fails if a run left no line at all.
crossings-wakeup: build/ctrl/ctrl_cosim.so build/ctrl/ctrl_cosim.spice
	@mkdir -p $(WAKEUP_DIR)
	logs=""; \
	for crossing in $(WAKEUP_CROSSINGS); do \
		corners=$${crossing%@*}; vdd=$${crossing#*@}; run=$(WAKEUP_DIR)/vdd_$${vdd/./v}; \
		command="signoff sim signoff/dldo.toml wakeup -j $(WAKEUP_JOBS) --corner $$corners --at vdd=$$vdd --at iload=$(WAKEUP_LOADS) --out $$run"; \
		echo "$$command" | tee $$run.log; \
		$$command 2>&1 | tee -a $$run.log || true; \
		logs="$$logs $$run.log"; \
	done; \
	python3 scripts/crossings_wakeup.py --doc $(WAKEUP_DOC) $$logs

# offset, 300 samples at typ and slow_cold
# Sample N runs with .option seed=N, so the draw is the same on every run. signoff
# prints the sigma and the range of the samples. The run gets a folder of its own
# because the default one is shared by every offset run through signoff/dldo.toml.
offset300:
	@mkdir -p $(BLOCKS_DIR)
	signoff sim signoff/dldo.toml offset --corner typ,slow_cold --samples 300 -j 2 \
		--out $(BLOCKS_DIR)/offset300 | tee $(BLOCKS_DIR)/offset300.log
	grep -q 'sigma of 300 samples' $(BLOCKS_DIR)/offset300.log
