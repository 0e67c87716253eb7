# Hybrid incremental-cyclic ADC macro

PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BUILD := build
# Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all setup rtl synth layout layout-plot test signoff pending convert plots clean

all: rtl synth layout

# Controller for d_cosim
rtl: $(BUILD)/rtl/adc_ctrl_cosim.vvp

$(BUILD)/rtl/adc_ctrl_cosim.vvp: rtl/adc_ctrl.sv rtl/adc_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s adc_ctrl_cosim $^

# Controller in kit cells, as SPICE
synth: $(BUILD)/synth/adc_ctrl.spice

$(BUILD)/synth/adc_ctrl.spice: rtl/adc_ctrl.sv rtl/synth.ys hybrid_adc/netlist.py
	mkdir -p $(@D)
	cp $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(BUILD)/synth/cells.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log rtl/synth.ys
	$(PYTHON) -m hybrid_adc.netlist $(BUILD)/synth/adc_ctrl.json $(KIT)/spice/sg13g2_stdcell.spice $@ --top adc_ctrl --power VDDD --ground VSS

# OTA layout from the kit's PCells
layout: $(BUILD)/layout/ota.gds

$(BUILD)/layout/ota.gds: layout/ota.py circuits/ota.spice
	$(KLAYOUT_PYTHON) layout/ota.py $@

# Picture of the OTA layout in doc/plots
layout-plot: $(BUILD)/layout/ota.gds
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/plots/ota_layout.png

# Python packages the tests and benches import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hybrid_adc.toml

pending:
	@cat signoff/pending

# One transistor-level conversion at typical
convert: setup all
	signoff sim signoff/hybrid_adc.toml conversion --corner tt

# Datasheet curves in doc/plots, from a transistor-level run at typical
plots: setup all
	$(PYTHON) -m pip install -q matplotlib
	signoff sim signoff/hybrid_adc.toml datasheet --corner tt

clean:
	rm -rf $(BUILD)
