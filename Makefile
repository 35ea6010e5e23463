# belcell

PYTHON ?= python3
BUILD ?= build

# signoff extract always writes under build/
EXTRACTED = build/extracted/refpair.spice

.PHONY: all test unit check-layout signoff extract characterize study study-check vbg1-sweep loop \
	crossings a2-loop copy copy-spread input-full clean

all:
	$(PYTHON) -m belcell.build --out $(BUILD)

test: all unit check-layout signoff vbg1-sweep loop study-check a2-loop copy copy-spread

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

extract: all
	signoff extract signoff/refpair.toml refpair

vbg1-sweep: extract
	$(PYTHON) -m belcell.checks.vbg1_sweep --netlist $(EXTRACTED) --out $(BUILD)/vbg1_sweep

crossings: extract
	$(PYTHON) -m belcell.blocks.refpair_crossings --netlist $(EXTRACTED) --out $(BUILD)/crossings

loop: all
	$(PYTHON) -m belcell.blocks.refpair_loop --netlist $(BUILD)/spice/refpair.spice --out $(BUILD)/loop

# Converter input stage on its schematic: CI runs the short forms, input-full every point
INPUT_NETLISTS = --refpair $(BUILD)/spice/refpair.spice

a2-loop: all
	$(PYTHON) -m belcell.blocks.vfc.a2_loop --short $(INPUT_NETLISTS) \
		--netlist $(BUILD)/spice/vfc_input.spice --out $(BUILD)/vfc_input/loop

copy: all
	$(PYTHON) -m belcell.blocks.vfc.copy --short $(INPUT_NETLISTS) \
		--block $(BUILD)/spice/vfc_input.spice --out $(BUILD)/vfc_input/copy

copy-spread: all
	$(PYTHON) -m belcell.blocks.vfc.copy --samples 30 $(INPUT_NETLISTS) \
		--block $(BUILD)/spice/vfc_input.spice --out $(BUILD)/vfc_input/spread

input-full: all
	$(PYTHON) -m belcell.blocks.vfc.a2_loop $(INPUT_NETLISTS) \
		--netlist $(BUILD)/spice/vfc_input.spice --out $(BUILD)/vfc_input/loop_full
	$(PYTHON) -m belcell.blocks.vfc.copy $(INPUT_NETLISTS) \
		--block $(BUILD)/spice/vfc_input.spice --out $(BUILD)/vfc_input/copy_full

clean:
	rm -rf $(BUILD) spec
