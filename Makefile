# Keastep build

BIAS_CYCLES ?= 8
BUILD := build
PYTHON ?= python3
CONFIG := signoff/keastep.toml
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_hot
CAP_CORNERS := tt ss_cold ff_hot
SOURCE_IMPEDANCES := 1k 2k 3k
VCM_IMPEDANCES := 1k 2k 3k
# Gains of the source sweeps, each with its bench and the --at arguments that select it
# Gain 2 runs the burst bench, whose input range is that of gain 2, at both of its vin starts.
GAINS := 1 2
GAIN_BENCH_1 := function
GAIN_AT_1 :=
GAIN_OVER_1 :=
GAIN_BENCH_2 := burst
GAIN_AT_2 := --at gain2=1 --at vin=0.775,1.025
GAIN_OVER_2 := vin
CROSSINGS := sf_cold fs_cold sf_hot fs_hot ff_hot_low ff_cold ss_cold_high ss_cold_caplow ff_hot_caphigh
CROSSING_BENCHES := ota_ac switch loop settle
SAMPLES ?= 20
SWEEP_JOBS ?= 2
JOBS ?= 4
comma := ,
space := $(subst ,, )
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := layout/keastep_core.tcl layout/keastep_macro.tcl
LAYOUT := $(BUILD)/lef/keastep.lef
VENV := $(BUILD)/venv
VENV_PYTHON := $(VENV)/bin/python
PLOTS := $(BUILD)/plots
PLOT_JOBS := 2
PLOT_RUNS := wake settle loop function offset noise supply

.PHONY: all rtl layout lef-pins extract layout-png flow logic logic-netlist test run signoff diagnostics model-params mismatch crossings source-impedance vcm-impedance plots clean FORCE

all: rtl layout

# Compile the sequencer for d_cosim
rtl: $(BUILD)/rtl/keastep_seq.vvp

$(BUILD)/rtl/keastep_seq.vvp: rtl/keastep_seq.sv $(BUILD)/rtl/bias_cycles
	@echo "== compiling keastep_seq with BIAS_CYCLES=$(BIAS_CYCLES)"
	iverilog -g2012 -Wall -P keastep_seq.BIAS_CYCLES=$(BIAS_CYCLES) -o $@ rtl/keastep_seq.sv

# Record the parameter so that a new value forces a rebuild
$(BUILD)/rtl/bias_cycles: FORCE
	@mkdir -p $(@D)
	@echo $(BIAS_CYCLES) | cmp -s - $@ || echo $(BIAS_CYCLES) > $@

# Draw the core cells with Magic into build/mag and build/gds
# Magic's own report goes to build/layout.log, and only the script's lines are shown.
# The macro's LEF is written last, so it stands for the whole drawing, which is
# redrawn only when a layout script changes.
layout: $(LAYOUT)

$(LAYOUT): $(LAYOUT_SCRIPTS)
	@mkdir -p $(BUILD)/mag $(BUILD)/gds
	rm -f $@
	cd $(BUILD)/mag && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/keastep_core.tcl < /dev/null > $(CURDIR)/$(BUILD)/layout.log 2>&1 \
	  || { tail -n 40 $(CURDIR)/$(BUILD)/layout.log; exit 1; }
	@grep '^==' $(BUILD)/layout.log
	@test -f $@

# Read the macro's LEF in OpenROAD and print each pin's direction and use and each supply strap
# OpenDB fills in a direction and a use where the LEF gives none, so the
# checker reads the LEF text as well and fails on any pin that lacks either.
lef-pins: layout
	$(PYTHON) -m keastep.lef_pins $(BUILD)/lef/keastep.lef --power vdda,dvdd --ground vss --log $(BUILD)/lef/lef_pins.log

# Extract the drawn cells and the macro, and print the couplings from x to out, which add to Cf
# Then print Cxp, Cxp2, Cxo and both gain ratios of the simulated macro at the typical,
# high and low capacitance corners.
extract: layout
	signoff extract signoff/keastep_core.toml keastep_ota keastep_bias keastep_tgate keastep_tgate_dummy keastep_tgate_clamp keastep_driver keastep_driver_small
	signoff extract signoff/keastep_macro.toml keastep
	$(PYTHON) -m keastep.coupling $(BUILD)/extracted/keastep_ota.spice inn out keastep_ota
	$(PYTHON) -m keastep.coupling $(BUILD)/extracted/keastep_tgate.spice a b keastep_tgate
	signoff sim $(CONFIG) caps --corner $(subst $(space),$(comma),$(CAP_CORNERS)) -j 2 --out $(BUILD)/signoff/caps
	$(PYTHON) -m keastep.capacitance --report $(BUILD)/signoff/caps

# Render the drawn cells into doc
layout-png: layout
	$(PYTHON_EXE) layout/png.py

# Run the sequencer through the OpenROAD flow into build/flow and print its figures
flow:
	flow/run.sh $(BUILD)/flow
	$(PYTHON) -m keastep.flow --read $(BUILD)/flow

# Run the sequencer's bench and reset test into build/logic and print their counts
logic: rtl
	$(PYTHON) -m keastep.logic --work $(BUILD)/logic

# Run both on a Yosys netlist of sky130_fd_sc_hd cells, outside CI
logic-netlist: rtl
	$(PYTHON) -m keastep.logic --netlist --work $(BUILD)/logic_netlist

# Make the virtual environment for the targets that import packages
$(VENV)/requirements.txt: requirements.txt
	test -x $(VENV_PYTHON) || $(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

$(VENV)/requirements-plots.txt: requirements-plots.txt $(VENV)/requirements.txt
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	cp requirements-plots.txt $@

# Run the measurement tests
test: $(VENV)/requirements.txt
	$(VENV_PYTHON) -m pytest -q tests

# Run the whole circuit at one corner and print its results
run: all
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) wake --corner $(CORNER)
	signoff sim $(CONFIG) supply --corner $(CORNER)

# Sign off every row at every corner
signoff: all
	signoff run $(CONFIG)

# Print Vdsat margins and gm of the OTA, which need the schematic's instance names
diagnostics: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) ota_op --corner $$corner --schematic || exit 1; done

# Calibrate the model at the typical corner and keep its parameters for the logic benches
model-params: all
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/signoff/model_params
	cp $(BUILD)/signoff/model_params/spec/model/tt/keastep_model.params model/keastep_tt.params

# Run the whole circuit with fixed-seed mismatch, outside CI
# Samples take no value from a row's "at", so the wake runs name vin itself.
mismatch: all
	signoff sim $(CONFIG) function --corner tt,ss_cold --samples $(SAMPLES) -j $(JOBS) --out $(BUILD)/signoff/mismatch_function
	signoff sim $(CONFIG) wake --corner tt,ss_cold --samples $(SAMPLES) --at vin=0.65,1.15 -j $(JOBS) --out $(BUILD)/signoff/mismatch_wake

# Run each block's shortest bench at the crossings, outside CI
crossings: all
	signoff sim bench/crossings/keastep.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) -j $(JOBS) --out $(BUILD)/signoff/crossings

# Run the whole circuit at every corner with the input source at 1, 2 and 3 kOhm in
# each gain, outside CI, and print the worst held error of each run
# signoff sim's exit status is ignored, because the sweep judges rows past their
# own conditions, so hold_accuracy_tt misses at ss_cold. The table fails on any
# run that printed no error.
source-impedance: all
	$(foreach gain,$(GAINS),$(if $(filter undefined,$(origin GAIN_AT_$(gain))),$(error GAIN_AT_$(gain) is not defined, so no run can select gain $(gain))))
	$(foreach gain,$(GAINS),signoff sim $(CONFIG) $(GAIN_BENCH_$(gain)) --corner $(subst $(space),$(comma),$(CORNERS)) --at rsource=$(subst $(space),$(comma),$(SOURCE_IMPEDANCES)) $(GAIN_AT_$(gain)) -j $(SWEEP_JOBS) --out $(BUILD)/signoff/source_impedance/gain$(gain) || true;)
	$(foreach gain,$(GAINS),echo "== gain $(gain)" && $(PYTHON) -m keastep.source_impedance $(BUILD)/signoff/source_impedance/gain$(gain) --corners $(subst $(space),$(comma),$(CORNERS)) --sources $(subst $(space),$(comma),$(SOURCE_IMPEDANCES)) --parameter rsource --bench $(GAIN_BENCH_$(gain)) --over "$(GAIN_OVER_$(gain))" || exit 1;)

# Run the whole circuit at every corner with the vcm source at 1, 2 and 3 kOhm in
# each gain, outside CI, and print the worst held error and the largest charge
# from vcm of each run, failing on any run that printed no figure
vcm-impedance: all
	$(foreach gain,$(GAINS),$(if $(filter undefined,$(origin GAIN_AT_$(gain))),$(error GAIN_AT_$(gain) is not defined, so no run can select gain $(gain))))
	$(foreach gain,$(GAINS),signoff sim $(CONFIG) $(GAIN_BENCH_$(gain)) --corner $(subst $(space),$(comma),$(CORNERS)) --at rvcm=$(subst $(space),$(comma),$(VCM_IMPEDANCES)) $(GAIN_AT_$(gain)) -j $(SWEEP_JOBS) --out $(BUILD)/signoff/vcm_impedance/gain$(gain) || true;)
	$(foreach gain,$(GAINS),echo "== gain $(gain)" && $(PYTHON) -m keastep.source_impedance $(BUILD)/signoff/vcm_impedance/gain$(gain) --corners $(subst $(space),$(comma),$(CORNERS)) --sources $(subst $(space),$(comma),$(VCM_IMPEDANCES)) --parameter rvcm --figures error_mv,vcm_charge_pc --bench $(GAIN_BENCH_$(gain)) --over "$(GAIN_OVER_$(gain))" || exit 1;)

# Draw the datasheet plots into doc, after running each bench whose output is missing
# Delete build/plots to take the plots from fresh runs.
plots: all layout-png $(VENV)/requirements-plots.txt $(foreach run,$(PLOT_RUNS),$(PLOTS)/$(run)/spec/values.csv) $(BUILD)/signoff/mismatch_function/spec/values.csv
	$(VENV_PYTHON) doc/plots.py

$(PLOTS)/wake/spec/values.csv: | all
	signoff sim $(CONFIG) wake --corner tt --at vin=0.65 -j $(PLOT_JOBS) --out $(PLOTS)/wake

$(PLOTS)/settle/spec/values.csv: | all
	signoff sim $(CONFIG) settle --corner ss_cold -j $(PLOT_JOBS) --out $(PLOTS)/settle

$(PLOTS)/loop/spec/values.csv: | all
	signoff sim $(CONFIG) loop --corner tt,ss_cold -j $(PLOT_JOBS) --out $(PLOTS)/loop

$(PLOTS)/function/spec/values.csv: | all
	signoff sim $(CONFIG) function --corner $(subst $(space),$(comma),$(CORNERS)) -j $(PLOT_JOBS) --out $(PLOTS)/function

$(PLOTS)/offset/spec/values.csv: | all
	signoff sim $(CONFIG) offset --corner tt --samples 40 -j $(PLOT_JOBS) --out $(PLOTS)/offset

$(PLOTS)/noise/spec/values.csv: | all
	signoff sim $(CONFIG) noise --corner $(subst $(space),$(comma),$(CORNERS)) -j $(PLOT_JOBS) --out $(PLOTS)/noise

$(PLOTS)/supply/spec/values.csv: | all
	signoff sim $(CONFIG) supply --corner $(subst $(space),$(comma),$(CORNERS)) -j $(PLOT_JOBS) --out $(PLOTS)/supply

# Reuse the function runs of make mismatch when they are there
$(BUILD)/signoff/mismatch_function/spec/values.csv: | all
	signoff sim $(CONFIG) function --corner tt,ss_cold --samples $(SAMPLES) -j $(PLOT_JOBS) --out $(BUILD)/signoff/mismatch_function

clean:
	rm -rf $(BUILD)
