# Keastep build

BIAS_CYCLES ?= 8
BUILD := build
PYTHON ?= python3
CONFIG := signoff/keastep.toml
CORNER ?= tt
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl benches layout layout-png test run signoff clean FORCE

all: rtl benches

# Compile the sequencer for d_cosim
rtl: $(BUILD)/rtl/keastep_seq.vvp

$(BUILD)/rtl/keastep_seq.vvp: rtl/keastep_seq.sv $(BUILD)/rtl/bias_cycles
	@echo "== compiling keastep_seq with BIAS_CYCLES=$(BIAS_CYCLES)"
	iverilog -g2012 -Wall -P keastep_seq.BIAS_CYCLES=$(BIAS_CYCLES) -o $@ rtl/keastep_seq.sv

# Record the parameter so that a new value forces a rebuild
$(BUILD)/rtl/bias_cycles: FORCE
	@mkdir -p $(@D)
	@echo $(BIAS_CYCLES) | cmp -s - $@ || echo $(BIAS_CYCLES) > $@

# Bring the OTA output and x out of the top for the loop and noise benches
benches: $(BUILD)/bench/keastep_probed.sp

$(BUILD)/bench/keastep_probed.sp: circuit/keastep.sp keastep/probed.py
	$(PYTHON) -m keastep.probed circuit/keastep.sp $@

# Draw the core cells with Magic into build/mag and build/gds
layout:
	@mkdir -p $(BUILD)/mag $(BUILD)/gds
	cd $(BUILD)/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/keastep_core.tcl < /dev/null

# Render the drawn cells into doc
layout-png: layout
	$(PYTHON_EXE) layout/png.py

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run the whole circuit at one corner and print its results
run: all
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) wake --corner $(CORNER)
	signoff sim $(CONFIG) supply --corner $(CORNER)

# Sign off every row at every corner
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
