# Ullsift

CONFIG := signoff/ullsift.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all layout layout-png test response signoff sim crossings clean trim-range noise-check model-spectra model-trim logic flow

all: layout logic flow

# drawn leaves, each from its own script in layout/
LEAVES := $(filter core network bias clockgen,$(basename $(notdir $(wildcard layout/*.py))))

layout: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: $(wildcard layout/*.py)
	$(KLAYOUT_PYTHON) layout/$*.py $@

layout-png: build/layout/core.gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/core.gds doc/core_layout.png

test:
	$(PYTHON) -m pytest -q tests

response: layout logic
	signoff sim $(CONFIG) response --corner tt

sim: layout logic
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

signoff: all
	signoff run $(CONFIG)

trim-range: layout logic
	$(PYTHON) tools/trim_range.py

noise-check: layout logic
	$(PYTHON) tools/noise_check.py

crossings: layout logic
	$(PYTHON) tools/crossings.py

model-spectra: layout logic
	$(PYTHON) tools/model_records.py spectra

model-trim: layout logic
	$(PYTHON) tools/model_records.py trim

logic:
	$(PYTHON) tools/cell_blackboxes.py
	mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p "tcl flow/logic.tcl build/logic build/logic/sky130_fd_sc_hd_spice_order.v"

flow:
	flow/run.sh

clean:
	rm -rf build
