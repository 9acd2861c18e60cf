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
STIMULUS := bench/stage_stimulus.inc bench/untrimmed_stimulus.inc

.PHONY: typ corners mc test rtl rtl-check cosim stimulus signoff clean

# ---------------------------------------------------------------------------
# Whole circuit
# ---------------------------------------------------------------------------

typ: cosim
	$(SIGNOFF) sim $(CONFIG) stage --corner typ --samples 0

corners: cosim
	$(SIGNOFF) sim $(CONFIG) stage --corner $(CORNERS) --samples 0 -j $(JOBS)

mc: cosim
	$(SIGNOFF) sim $(CONFIG) stage --corner typ --samples $(SAMPLES) --seed $(SEED) -j $(JOBS)

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): rtl/swecal_ctrl_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(TESTBENCH): rtl/tb/swecal_ctrl_tb.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

rtl: rtl-check

rtl-check: $(TESTBENCH)
	vvp -n $(TESTBENCH)

# ---------------------------------------------------------------------------
# Stimulus and tests
# ---------------------------------------------------------------------------

stimulus:
	$(PYTHON) bench/phases.py stage > bench/stage_stimulus.inc
	$(PYTHON) bench/phases.py untrimmed > bench/untrimmed_stimulus.inc

test: cosim
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
