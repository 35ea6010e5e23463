# belcell

PYTHON ?= python3
BUILD ?= build

.PHONY: all test unit check-layout signoff clean

all:
	$(PYTHON) -m belcell.build --out $(BUILD)

test: all unit check-layout signoff

unit:
	$(PYTHON) -m pytest -q

check-layout:
	$(PYTHON) -m belcell.checks.layout --gds-dir $(BUILD)/gds

signoff:
	signoff run signoff/primitives.toml

clean:
	rm -rf $(BUILD) spec
