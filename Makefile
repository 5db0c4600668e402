# misty-drop build, the regulator at typical, and the tests

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export TMPDIR := /tmp

.PHONY: all typ test clean
all:

include mk/*.mk

# the regulator at typical: wake-up and regulation on transistors
typ: all
	signoff sim signoff/dldo.toml wakeup --corner typ
	signoff sim signoff/dldo.toml regulate --corner typ

# unit tests, then the whole sign-off run of every configuration; OPEN passes
# only with its pending rows
# The drawn blocks take about a minute each, so they run beside the long dldo
# run, and each log is printed once all three have ended.
SIGNOFF_CONFIGS := lttc sa_latch dldo

test: all
	python3 -m pytest -q tests
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run signoff/$$config.toml > build/signoff-$$config.log 2>&1 & \
	done; wait
	@for config in $(SIGNOFF_CONFIGS); do cat build/signoff-$$config.log; done
	@echo "--- signoff/pending"; cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
		tail -n 1 build/signoff-$$config.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
			|| { echo "signoff/$$config.toml did not pass"; exit 1; }; \
	done

clean:
	rm -rf build
