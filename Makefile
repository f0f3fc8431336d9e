# ============================================================================
# Makefile  build and test targets of the KHULP macro
# ============================================================================
IVERILOG := iverilog -g2012 -Wall
VVP      := vvp -n

RTL      := rtl/khulp_seq.sv
BUILD    := build/rtl

.PHONY: all rtl layout layout-png test test-rtl test-python filter signoff crossings clean rules

all: rtl layout

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------
rtl: $(BUILD)/khulp_seq.vvp

$(BUILD)/khulp_seq.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -s khulp_seq -o $@ $(RTL)

$(BUILD)/khulp_seq_tb.vvp: $(RTL) rtl/khulp_seq_tb.sv | $(BUILD)
	$(IVERILOG) -s khulp_seq_tb -o $@ $(RTL) rtl/khulp_seq_tb.sv

$(BUILD)/khulp_wake_tb.vvp: $(RTL) model/khulp_ladder.sv rtl/khulp_wake_tb.sv | $(BUILD)
	$(IVERILOG) -s khulp_wake_tb -o $@ $(RTL) model/khulp_ladder.sv rtl/khulp_wake_tb.sv

# the wake testbench ends with its summary line, not an exit status
test-rtl: $(BUILD)/khulp_seq_tb.vvp $(BUILD)/khulp_wake_tb.vvp
	$(VVP) $(BUILD)/khulp_seq_tb.vvp
	$(VVP) $(BUILD)/khulp_wake_tb.vvp > $(BUILD)/khulp_wake_tb.log
	@grep -x "RESULT simulator=icarus failures=0 unknowns=0" $(BUILD)/khulp_wake_tb.log

$(BUILD):
	mkdir -p $@

# ----------------------------------------------------------------------------
# Capacitor array layout
# ----------------------------------------------------------------------------
PYTHON_EXE   ?= /opt/eda/bin/python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/cap_array.gds

build/gds/cap_array.gds: layout/cap_array.py
	$(PYTHON_EXE) layout/cap_array.py $@

layout-png: layout/cap_array.py
	$(PYTHON_EXE) layout/cap_array.py build/gds/cap_array.gds doc/cap_array.png

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test: test-python test-rtl rules

test-python:
	python3 -m pytest -q tests

filter: rtl
	signoff sim signoff/khulp.toml thd10k --corner tt

signoff: rtl
	signoff run signoff/khulp.toml

# ----------------------------------------------------------------------------
# Kit rules on the layout
# ----------------------------------------------------------------------------
RULES_GDS := build/gds/cap_array.gds

# both scripts run before the verdict, so one failure does not hide the other
rules: $(RULES_GDS)
	@python3 layout/latchup_rule.py $(RULES_GDS); latchup=$$?; \
	python3 layout/wide_metal_rule.py $(RULES_GDS); wide=$$?; \
	test $$latchup -eq 0 && test $$wide -eq 0

# ----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
CROSSINGS        := ss_cold_high ss_hot_low ff_hot_low ff_cold_high ss_passive_bcs ff_passive_wcs ss_cold_high_core_low
CROSSING_BENCHES := ota_loop buffer_loop buffer_kick startup vcm_z phases active

crossings: $(addprefix crossing-,$(CROSSING_BENCHES))

crossing-%: all
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    signoff sim crossings/khulp_crossings.toml $* --corner $$corner; \
	done > build/crossings/$*.log 2>&1; grep -E "^$*|^row" build/crossings/$*.log

# ----------------------------------------------------------------------------
# Model sweeps and plots
# ----------------------------------------------------------------------------
MODEL_GAIN ?= 10000
MODEL_ARGS := --gain $(MODEL_GAIN) $(if $(CELLS),--cells $(CELLS))
RUN        ?= build/signoff/khulp

.PHONY: model-sweep plots cost

model-sweep:
	python3 -m khulp.sweep build/model $(MODEL_ARGS)

plots: model-sweep
	python3 -m khulp.plots --run $(RUN) --model build/model --out doc --label "$(RUN_LABEL)"

cost:
	python3 -m khulp.cost $(RUN)

clean:
	rm -rf build
