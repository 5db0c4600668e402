# model: the long records of the loop model from model bench runs

MODEL_RECORDS_DIR := build/model_records
MODEL_RECORDS_CORNERS := typ,slow_cold,slow_hot,fast_cold,fast_hot
MODEL_RECORDS_SUPPLIES := 1.08,1.2,1.32

.PHONY: model-records window-cases

# model bench at every corner and supply, then the records into doc/
# signoff sim exits non-zero here even when every run succeeds, because the
# wake-up agreement rows have no value off a corner's own supply. So its status
# is ignored, and each of the 15 runs must instead have printed its ripple
# estimate, and model.records refuses any missing parameter file.
model-records: all
	@mkdir -p $(MODEL_RECORDS_DIR)
	-signoff sim signoff/dldo.toml model --corner $(MODEL_RECORDS_CORNERS) \
		--at vdd=$(MODEL_RECORDS_SUPPLIES) -j 3 --out $(MODEL_RECORDS_DIR)/runs \
		| tee $(MODEL_RECORDS_DIR)/runs.log
	test $$(grep -cE '^model [a-z_]+ vdd=[0-9.]+: .*ripple_estimate_mv=' $(MODEL_RECORDS_DIR)/runs.log) -eq 15 \
		|| { echo "a model bench run failed, see $(MODEL_RECORDS_DIR)/runs.log"; exit 1; }
	python3 -m model.records $(MODEL_RECORDS_DIR)/runs doc | tee $(MODEL_RECORDS_DIR)/records.log

# the fourth revision's cases in doc/controller.rst, from the model bench runs
# of a sign-off (by default this tree's last one)
WINDOW_CASES_RUNS ?= build/signoff/dldo/spec/model

window-cases:
	python3 -m model.window_cases $(WINDOW_CASES_RUNS)

# the loop model's sweep over capacitance, wake-up load and load steps after
# READY, on the model bench runs of a sign-off (python3 -m model.sweep)
sweep:
	python3 -m model.sweep --runs $(WINDOW_CASES_RUNS)

# The worst points of that sweep on the fifth revision (lowest VOUT, slowest
# settling, highest VOUT at each corner, all into 1 nF) run once on
# transistors with the ready_step bench, three at a time.
SWEEP_POINTS_DIR := build/sweep_points
SWEEP_POINTS := \
	typ:0:4m:2u typ:0.2m:0:0 typ:4m:0:1.027u \
	slow_cold:0:4m:1u slow_cold:0.2m:0:0 slow_cold:4m:0:1u \
	slow_hot:0:4m:0 slow_hot:0.2m:0:0 slow_hot:4m:0:27n \
	fast_cold:0.2m:4m:27n fast_cold:0.2m:0:277n fast_cold:4m:0:27n \
	fast_hot:0:4m:2u fast_hot:0.2m:0:100n fast_hot:4m:0:2u

.PHONY: sweep sweep-points
sweep-points: all
	@mkdir -p $(SWEEP_POINTS_DIR)
	printf '%s\n' $(SWEEP_POINTS) | xargs -P 3 -I{} sh -c 'set -- $$(echo {} | tr : " "); \
		signoff sim signoff/dldo.toml ready_step --corner $$1 --at cl=1n --at iload_wake=$$2 \
			--at iload_step=$$3 --at step_delay=$$4 --out $(SWEEP_POINTS_DIR)/{} > $(SWEEP_POINTS_DIR)/{}.log 2>&1; \
		echo "{}: $$(grep -h " = " $(SWEEP_POINTS_DIR)/{}/spec/ready_step/*/post.log | tr "\n" " ")"'
