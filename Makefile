# Ullsift

CONFIG := signoff/ullsift.toml
PYTHON ?= python3

.PHONY: all test response signoff sim crossings clean trim-range

all:
	@echo "Ullsift is SPICE and Python; there is nothing to compile."

test:
	$(PYTHON) -m pytest -q tests

response:
	signoff sim $(CONFIG) response --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

signoff:
	signoff run $(CONFIG)

trim-range:
	$(PYTHON) tools/trim_range.py

crossings:
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
