# belcell

PYTHON ?= python3
BUILD ?= build

.PHONY: all test unit check-layout signoff characterize clean

all:
	$(PYTHON) -m belcell.build --out $(BUILD)

test: all unit check-layout signoff

unit:
	$(PYTHON) -m pytest -q

check-layout:
	$(PYTHON) -m belcell.checks.layout --gds-dir $(BUILD)/gds

signoff:
	signoff run signoff/primitives.toml

characterize: all
	signoff extract signoff/primitives.toml pnp_cc8_s pnp_cc8_m pnp_cc8_l
	$(PYTHON) -m belcell.characterize --netlists $(BUILD)/extracted --out $(BUILD)/characterize

clean:
	rm -rf $(BUILD) spec
