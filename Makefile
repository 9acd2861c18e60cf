# ---------------------------------------------------------------------------
# Makefile  Simulation, logic and sign-off targets of swecal
# ---------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/swecal.toml
SEED     ?= 1
SAMPLES  ?= 10
JOBS     ?= 8
CORNERS  := slow_cold,slow_hot,fast_cold,fast_hot

RTL      := rtl/swecal_ctrl.sv
COSIM    := build/rtl/swecal_ctrl_cosim
TESTBENCH := build/rtl/swecal_ctrl_tb
RESET_TEST := build/rtl/swecal_ctrl_reset_tb
MODEL    := model/swecal_stage.sv
PHASES   := model/swecal_phases.sv
HARNESS  := build/model/swecal_model_tb
STIMULUS := bench/stage_stimulus.inc bench/background_stimulus.inc bench/untrimmed_stimulus.inc bench/drift_hot_stimulus.inc bench/powerup_stimulus.inc bench/held_stimulus.inc
RECORDS  := bench/records.toml
CROSSINGS := x_slow_cold_bcs,x_fast_hot_low,x_slow_hot_bcs,x_fast_hot_wcs
BLOCK_BENCHES := ota_ac loop cmfb_loop bias_startup dac_weights shifter_delay latch_check sc_switch

.PHONY: typ corners mc test rtl rtl-check flow cosim harness stimulus signoff clean powerup crossings
.PHONY: model linearity datasheet tracking

# ---------------------------------------------------------------------------
# Whole circuit
# ---------------------------------------------------------------------------

typ: cosim merged
	$(SIGNOFF) sim $(CONFIG) stage --corner typ --samples 0

corners: cosim merged
	$(SIGNOFF) sim $(CONFIG) stage --corner $(CORNERS) --samples 0 -j $(JOBS)

mc: cosim merged
	$(SIGNOFF) sim $(CONFIG) stage --corner typ --samples $(SAMPLES) --seed $(SEED) -j $(JOBS)

signoff: cosim merged harness
	$(SIGNOFF) run $(CONFIG)

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

ALL_CORNERS := typ,$(CORNERS)

model: cosim merged harness
	$(SIGNOFF) sim $(CONFIG) model --corner $(ALL_CORNERS) --samples 0 -j $(JOBS)

# ---------------------------------------------------------------------------
# Records outside CI
# ---------------------------------------------------------------------------

linearity: cosim merged harness
	$(SIGNOFF) sim $(RECORDS) linearity --corner typ --samples 0 --out build/linearity
	cp build/linearity/spec/linearity/typ/linearity.csv doc/linearity.csv

powerup: cosim merged
	$(SIGNOFF) sim $(RECORDS) powerup --corner typ --at mode=0,1 --samples 0 -j 2 --out build/powerup

# Model fits at 27 and 125 C, then the ramp between them with the background
# off and on
TRACKING := build/tracking

tracking: cosim merged harness
	$(SIGNOFF) sim $(RECORDS) tracking --corner typ --at temp=27,125 --samples 0 -j 1 --out $(TRACKING)
	$(PYTHON) bench/tracking.py ramp --near $(TRACKING)/spec/tracking/typ_temp_27.0 \
	    --far $(TRACKING)/spec/tracking/typ_temp_125.0 --out $(TRACKING)/ramp --jobs 3
	cp $(TRACKING)/ramp/tracking.txt doc/tracking.txt

# Every block bench at the four crossings, level_up also at its own, and the
# whole stage at the three hot crossings at 3.0 V
crossings: cosim merged
	for bench in $(BLOCK_BENCHES); do \
	    $(SIGNOFF) sim $(RECORDS) $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/$$bench; \
	done
	$(SIGNOFF) sim $(RECORDS) shifter_delay --corner x_shifter --samples 0 --out build/crossings/shifter_x
	$(SIGNOFF) sim $(RECORDS) stage --corner x_slow_hot_bcs,x_fast_hot_low,x_fast_hot_wcs --samples 0 -j $(JOBS) --out build/crossings/stage

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

cosim: $(COSIM)

harness: $(HARNESS)

# The harness of the model bench is compiled by Verilator, which ran a
# search over 250 draws in 1.0 s against 24 s in Icarus with the same output
# to the last digit (design notes, section 10.15). Two warnings are left
# out: the widths of the $time arithmetic and of the code read into an
# int, and delays that are computed at run time from parameters.
$(HARNESS): $(MODEL) $(PHASES) model/swecal_model_tb.sv $(RTL)
	@mkdir -p $(dir $@)
	verilator --binary --timing -O3 -j 2 -Wno-WIDTHEXPAND -Wno-ZERODLY \
	    --Mdir build/model/obj --top-module swecal_model_tb -o swecal_model_tb $^
	cp build/model/obj/swecal_model_tb $@

$(COSIM): rtl/swecal_ctrl_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(TESTBENCH): rtl/tb/swecal_ctrl_tb.sv $(MODEL) $(PHASES) $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(RESET_TEST): rtl/tb/swecal_ctrl_reset_tb.sv $(MODEL) $(PHASES) $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

rtl: rtl-check flow

flow:
	$(PYTHON) flow/flow.py

rtl-check: $(TESTBENCH) $(RESET_TEST)
	vvp -n $(TESTBENCH)
	vvp -n $(RESET_TEST)

# ---------------------------------------------------------------------------
# Stimulus and tests
# ---------------------------------------------------------------------------

stimulus:
	$(PYTHON) bench/phases.py stage > bench/stage_stimulus.inc
	$(PYTHON) bench/phases.py background > bench/background_stimulus.inc
	$(PYTHON) bench/phases.py untrimmed > bench/untrimmed_stimulus.inc
	$(PYTHON) bench/phases.py drift_hot > bench/drift_hot_stimulus.inc
	$(PYTHON) bench/phases.py powerup > bench/powerup_stimulus.inc
	$(PYTHON) bench/phases.py held > bench/held_stimulus.inc

test: cosim
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

MAGIC    ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN    := ota_core sc_network cmfb trim_dac bias_gen
GDS      := $(DRAWN:%=build/layout/%.gds)
MERGED   := $(DRAWN:%=build/merged/%.spice)

.PHONY: gds merged layout layout-png

gds: $(GDS)

merged: $(MERGED)

# Magic exits 0 after a script error, so the GDS is removed first and must reappear
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	@mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log
	test -s $@
	$(PYTHON) layout/extblock.py $@

# Magic's extraction, one device a finger, with parallel fingers merged for
# the whole-circuit runs. The block's own configuration extracts it, because
# the stage's writes its own netlist over build/extracted. A configuration
# that signs off on the merged netlist itself has its extracted key taken
# away for this.
EXTRACT_trim_dac := -D merged=

build/merged/%.spice: build/layout/%.gds circuit/%.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $* $(EXTRACT_$*)
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

layout: merged
	for cell in $(DRAWN); do $(SIGNOFF) run signoff/$$cell.toml || exit 1; done

layout-png: $(GDS)
	for cell in $(DRAWN); do $(PYTHON) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png --top $$cell || exit 1; done

# ---------------------------------------------------------------------------
# Datasheet, from the last sign-off run
# ---------------------------------------------------------------------------

datasheet:
	$(PYTHON) -m swecal.plots --signoff build/signoff/swecal --linearity doc/linearity.csv --out doc
	$(PYTHON) -m swecal.datasheet
