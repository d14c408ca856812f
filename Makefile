# Ullsift

CONFIG := signoff/ullsift.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all layout layout-png test response signoff sim crossings clean trim-range model-spectra model-trim

all: layout

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py $@

layout-png: build/layout/core.gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/core.gds doc/core_layout.png

test:
	$(PYTHON) -m pytest -q tests

response: layout
	signoff sim $(CONFIG) response --corner tt

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

signoff: layout
	signoff run $(CONFIG)

trim-range: layout
	$(PYTHON) tools/trim_range.py

crossings: layout
	$(PYTHON) tools/crossings.py

model-spectra: layout
	$(PYTHON) tools/model_records.py spectra

model-trim: layout
	$(PYTHON) tools/model_records.py trim

clean:
	rm -rf build
