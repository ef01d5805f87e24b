BUILD ?= build
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build gmid test pytest function signoff clean

all: build

build: gmid rtl

gmid: $(BUILD)/gmid/nfet_01v8.csv

$(BUILD)/gmid/nfet_01v8.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py $(BUILD)/gmid

-include rtl/rtl.mk

test: pytest rtl-test

pytest:
	$(PYTHON) -m pytest -q tests

# Whole IP on transistors at tt with loaded codes
function: build
	signoff sim signoff/pa.toml function --corner tt

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD) spec
