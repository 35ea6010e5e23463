# belcell

PYTHON ?= python3
BUILD ?= build

.PHONY: all test unit check-layout signoff characterize study study-check vbg1-sweep loop clean

all:
	$(PYTHON) -m belcell.build --out $(BUILD)

test: all unit check-layout signoff vbg1-sweep loop study-check

unit:
	$(PYTHON) -m pytest -q

check-layout:
	$(PYTHON) -m belcell.checks.layout --gds-dir $(BUILD)/gds

signoff:
	signoff run signoff/primitives.toml
	signoff run signoff/refpair.toml

characterize: all
	signoff extract signoff/primitives.toml pnp_cc8_s pnp_cc8_m pnp_cc8_l
	$(PYTHON) -m belcell.characterize --netlists $(BUILD)/extracted --out $(BUILD)/characterize

study:
	$(PYTHON) -m belcell.sizing.tc --out $(BUILD)/study/tc
	$(PYTHON) -m belcell.sizing.vbg2 --tc $(BUILD)/study/tc/tc.json --out $(BUILD)/study/vbg2 \
		--write belcell/blocks/refpair_sizing.toml

study-check:
	$(PYTHON) -m belcell.sizing.tc --out $(BUILD)/study/tc
	$(PYTHON) -m belcell.sizing.vbg2 --tc $(BUILD)/study/tc/tc.json --out $(BUILD)/study/vbg2 \
		--check belcell/blocks/refpair_sizing.toml

vbg1-sweep: all
	$(PYTHON) -m belcell.checks.vbg1_sweep --netlist $(BUILD)/spice/refpair.spice \
		--out $(BUILD)/vbg1_sweep

loop: all
	$(PYTHON) -m belcell.blocks.refpair_loop --netlist $(BUILD)/spice/refpair.spice --out $(BUILD)/loop

clean:
	rm -rf $(BUILD) spec
