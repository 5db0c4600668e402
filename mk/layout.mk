# layout: klayout.db scripts to GDS

LAYOUT_DIR := build/layout
LAYOUT_CELLS := lttc sa_latch
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

all: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

.PHONY: layout
layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_DIR)/%.gds: layout/%.py layout/kit.py
	@mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT_PATH) $(PYTHON_EXE) $< $@
