# misty-drop build, the regulator at typical, and the tests

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export TMPDIR := /tmp

.PHONY: all typ test clean
all:

include mk/*.mk

# the regulator at typical: wake-up at 2 mA and regulation on transistors
# Only the load of the specification's wake-up row is run here, which keeps
# the main job to two runs; the wakeup bench's 4 mA and no-load rows run in
# make test. signoff judges every wakeup row that it prints at the 2 mA run,
# and t_stop is given so that the no-load row's longer run is not added.
typ: all
	signoff sim signoff/dldo.toml wakeup --corner typ --at iload=2m --at t_stop=3u --out build/typ/wakeup
	signoff sim signoff/dldo.toml regulate --corner typ --out build/typ/regulate

# unit tests, then the whole sign-off run of every configuration, the drawn
# blocks first; OPEN passes only with its pending rows
SIGNOFF_CONFIGS := lttc sa_latch dldo

test: all
	python3 -m pytest -q tests
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run signoff/$$config.toml | tee build/signoff-$$config.log; \
	done
	@echo "--- signoff/pending"; cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
		tail -n 1 build/signoff-$$config.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
			|| { echo "signoff/$$config.toml did not pass"; exit 1; }; \
	done

clean:
	rm -rf build
