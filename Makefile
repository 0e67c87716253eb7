# Hybrid incremental-cyclic ADC macro

PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BUILD := build
# Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all setup rtl flow layout extracted layout-plot test signoff pending logic convert sweep sweep-compare crossed ratio-check trim-word plots clean

all: rtl flow layout extracted

# Controller and power-down logic for d_cosim
rtl: $(BUILD)/rtl/adc_ctrl_cosim.vvp

$(BUILD)/rtl/adc_ctrl_cosim.vvp: rtl/adc_ctrl.sv rtl/pdlogic.sv rtl/adc_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s adc_ctrl_cosim $^

# Controller through the stock OpenROAD flow, and its routed netlist in kit cells as SPICE
flow: $(BUILD)/flow/adc_ctrl.spice

FLOW_NETLIST := $(BUILD)/flow/results/ihp-sg13g2/adc_ctrl/base/6_final.v

$(FLOW_NETLIST): rtl/adc_ctrl.sv $(wildcard flow/*) hybrid_adc/flow.py
	mkdir -p $(BUILD)/flow
	$(PYTHON) -m hybrid_adc.flow $(BUILD)/flow || { rm -f $@; exit 1; }

$(BUILD)/flow/adc_ctrl.spice: $(FLOW_NETLIST) hybrid_adc/netlist.py
	TMPDIR=/tmp $(PYTHON) -m hybrid_adc.netlist $< $(KIT)/spice/sg13g2_stdcell.spice $@ --top adc_ctrl \
	  --liberty $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib --rtl rtl/adc_ctrl.sv --power VDDD --ground VSS

# OTA layout from the kit's PCells
layout: $(BUILD)/layout/ota.gds

$(BUILD)/layout/ota.gds: layout/ota.py circuits/ota.spice
	$(KLAYOUT_PYTHON) layout/ota.py $@

# Extracted OTA with its fingers folded, for the macro's benches
extracted: $(BUILD)/extracted/ota_folded.spice

$(BUILD)/extracted/ota_folded.spice: $(BUILD)/layout/ota.gds layout/fold.py
	signoff extract signoff/ota.toml ota
	$(PYTHON) layout/fold.py $(BUILD)/extracted/ota.spice $@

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

# Controller bench against the conversion equations, and its reset test, in Icarus
logic:
	signoff sim signoff/hybrid_adc.toml logic --out $(BUILD)/try/logic
	signoff sim signoff/hybrid_adc.toml logic_reset --out $(BUILD)/try/logic_reset

# One transistor-level conversion at typical
convert: setup all
	signoff sim signoff/hybrid_adc.toml conversion --corner tt

# DC sweep of the whole macro at every corner, at the solver settings SWEEP_SETTINGS (a name of
# CONVERSION_SETTINGS in hybrid_adc/transient.py), recorded in doc/sweep-SETTINGS.md.
# Each corner is its own target, so make -j4 sweep runs them side by side. SWEEP_JOBS conversions
# of the 16 at tt run at a time, and SWEEP_OTHER_JOBS of the 4 at each other corner. A corner whose
# runs stop still gets recorded. make sweep-compare compares the codes of two settings' sweeps.
SWEEP_CORNERS := tt ss_cold ss_hot ff_hot
SWEEP_JOBS ?= 3
SWEEP_OTHER_JOBS ?= 1
SWEEP_SETTINGS ?= reference
SWEEP_COMPARED ?= xtrtol7
SWEEP_DIR = $(BUILD)/sweep/$(SWEEP_SETTINGS)
SWEEP_RUNS = $(SWEEP_CORNERS:%=$(SWEEP_DIR)/%.done)

sweep: $(SWEEP_RUNS)
	$(PYTHON) -m hybrid_adc.sweep --record doc/sweep-$(SWEEP_SETTINGS).md "make sweep on commit $$(git rev-parse --short HEAD)" $(SWEEP_DIR)/runs
	@! grep -l failed $(SWEEP_DIR)/*.done

$(SWEEP_DIR)/%.done: setup all
	mkdir -p $(@D)/runs
	rm -f $@
	if SWEEP_SETTINGS=$(SWEEP_SETTINGS) SWEEP_JOBS=$(if $(filter tt,$*),$(SWEEP_JOBS),$(SWEEP_OTHER_JOBS)) \
	  signoff sim signoff/hybrid_adc.toml sweep --corner $* --out $(@D)/runs/$*; \
	then echo ended > $@; else echo failed > $@; fi

sweep-compare:
	$(PYTHON) -m hybrid_adc.sweep --compare doc/sweep-compare.md "make sweep on commit $$(git rev-parse --short HEAD), at both settings" \
	  $(BUILD)/sweep/reference/runs $(BUILD)/sweep/$(SWEEP_COMPARED)/runs

# Block benches at the crossed corners, recorded in doc/crossed.md
CROSSED_CORNERS := ff_cold ff_hot_low ss_cold_bcs ss_hot_bcs ff_hot_wcs
CROSSED_BENCHES := ota_ac startup clkgen_tr comparator_dc capnet_tr powerdown

CROSSED_JOBS ?= 3

crossed: setup all
	rm -rf $(BUILD)/crossed
	mkdir -p $(BUILD)/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$corner $$bench; done; done | \
	xargs -P $(CROSSED_JOBS) -L 1 sh -c 'signoff sim benches/crossed/corners.toml $$1 --corner $$0 \
	  --out $(BUILD)/crossed/$$0-$$1 > $(BUILD)/crossed/$$0-$$1.log 2>&1 || echo "$$1 at $$0 failed"'
	$(PYTHON) -m hybrid_adc.crossed doc/crossed.md "make crossed on commit $$(git rev-parse --short HEAD)" $(BUILD)/crossed

# Doubling ratio of the stage bench against cyclic_ratio at tt and ss_cold, in doc/ratio_check.md
# Each corner runs three ngspice processes, so the corners run one after the other. A corner
# whose runs stop is still recorded, as a miss.
ratio-check: setup all
	rm -rf $(BUILD)/ratio_check
	for corner in tt ss_cold; do \
	  signoff sim signoff/hybrid_adc.toml ratio_check --corner $$corner --out $(BUILD)/ratio_check/$$corner || true; \
	done
	$(PYTHON) -m hybrid_adc.ratio_check --record doc/ratio_check.md "make ratio-check on commit $$(git rev-parse --short HEAD)" $(BUILD)/ratio_check

# Trim word of the nominal design, picked at tt without mismatch by the production procedure on
# cyclic_ratio's ratios of the analog core, into circuits/trim_word.spice. Every bench holds it.
trim-word: setup all
	rm -rf $(BUILD)/trim_word
	signoff sim signoff/hybrid_adc.toml cyclic_ratio --corner tt --samples 0 --out $(BUILD)/trim_word
	$(PYTHON) -m hybrid_adc.trim --record circuits/trim_word.spice "make trim-word on commit $$(git rev-parse --short HEAD)" $(BUILD)/trim_word

# Datasheet curves in doc/plots at typical: the OTA's loop gain, the model with the block runs'
# parameters, and one transistor-level conversion
plots: setup all
	$(PYTHON) -m pip install -q matplotlib
	signoff sim signoff/hybrid_adc.toml datasheet --corner tt

clean:
	rm -rf $(BUILD)
