BUILD ?= build
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build gmid layout plot test pytest function crossings mismatch signoff clean

all: build

build: gmid rtl layout

gmid: $(BUILD)/gmid/nfet_01v8.csv

$(BUILD)/gmid/nfet_01v8.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py $(BUILD)/gmid

# Drawn core: kit devices from Magic, placed and wired by gdstk
layout: $(BUILD)/layout/pa_core.gds

$(BUILD)/layout/pa_core.gds: layout/pa_core.py
	$(PYTHON) layout/pa_core.py $(BUILD)/layout

plot: $(BUILD)/layout/pa_core.gds
	$(PYTHON) scripts/plot_layout.py $< doc/pa_core_layout.png

-include rtl/rtl.mk

test: pytest rtl-test

pytest:
	$(PYTHON) -m pytest -q tests

# Whole IP on transistors at tt with loaded codes
function: build
	signoff sim signoff/pa.toml function --corner tt

# Each block's shortest bench at the corner crossings, outside CI, as one table
crossings: build
	mkdir -p $(BUILD)
	$(PYTHON) scripts/crossings.py | tee $(BUILD)/crossings.md

# The mismatch rows alone at one corner, 30 samples
CORNER ?= tt
mismatch: build
	signoff sim signoff/pa.toml trip quiescent base_step --corner $(CORNER) --samples 30

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD) spec
