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
