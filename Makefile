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

# unit tests, then the whole sign-off run; OPEN passes only with its pending rows
test: all
	python3 -m pytest -q tests
	signoff run signoff/dldo.toml | tee build/signoff-run.log
	@echo "--- signoff/pending"; cat signoff/pending
	@tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

clean:
	rm -rf build
