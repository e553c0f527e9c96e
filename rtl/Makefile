# Logic: testbenches in Icarus, the cocotb lockstep against the model, and the d_cosim builds

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3
FLAGS := -g2012 -Wall

BUILD := ../build/rtl
RTL := accumulator.sv reset_sync.sv
LOGIC := $(RTL) freq_counter.sv lock_detect.sv band_search.sv offset_trim.sv dtc_lms.sv regs.sv word_glide.sv sequencer.sv pll_logic.sv
YOSYS ?= yosys
LOCKSTEP_CYCLES ?= 30000

# Co-simulation parameters. OUT is the compiled file, relative to the project root or absolute.
FRAC ?= 24248
NINT ?= 29
GAIN ?= 850
CONTENT ?= 0
LEAD ?= 0
BAND ?= 0
BLEED ?= 0
HELD ?= 1
OUT ?= build/rtl/cosim/$@.vvp
OUT_FILE = $(if $(filter /%,$(OUT)),$(OUT),../$(OUT))

# The smoke decks' channels and starts, which their checkers must be told
SMOKE := FRAC=24248 NINT=29 GAIN=900 CONTENT=20000 LEAD=0
LOGIC_SMOKE := FRAC=24248 NINT=29 BAND=2 GAIN=900 CONTENT=20000 BLEED=-3 HELD=1

.PHONY: test tb reset lint synth lockstep smoke logic-smoke cosim logic-cosim clean

test: lint tb reset lockstep smoke logic-smoke

# Both pairings of modulus and code
tb:
	mkdir -p $(BUILD)
	for lead in 0 1; do \
	    $(IVERILOG) $(FLAGS) -s tb_accumulator -P tb_accumulator.MODULUS_LEAD=$$lead \
	        -o $(BUILD)/tb_accumulator_lead$$lead.vvp tb/tb_accumulator.sv $(RTL) || exit 1; \
	    $(VVP) -n $(BUILD)/tb_accumulator_lead$$lead.vvp > $(BUILD)/tb_accumulator_lead$$lead.log; \
	    status=$$?; tail -n 30 $(BUILD)/tb_accumulator_lead$$lead.log; \
	    test $$status -eq 0 || exit 1; \
	    grep -q '^failures = 0$$' $(BUILD)/tb_accumulator_lead$$lead.log || exit 1; \
	done

reset:
	mkdir -p $(BUILD)
	$(IVERILOG) $(FLAGS) -s tb_reset -o $(BUILD)/tb_reset.vvp tb/tb_reset.sv $(LOGIC) accumulator_cosim.sv pll_logic_cosim.sv
	$(VVP) -n $(BUILD)/tb_reset.vvp > $(BUILD)/tb_reset.log; \
	    status=$$?; cat $(BUILD)/tb_reset.log; \
	    test $$status -eq 0 && grep -q '^reset_unknowns = 0$$' $(BUILD)/tb_reset.log

# iverilog -Wall prints nothing on the product modules
lint:
	mkdir -p $(BUILD)
	$(IVERILOG) $(FLAGS) -s pll_logic -o $(BUILD)/pll_logic.vvp $(LOGIC) > $(BUILD)/lint.log 2>&1; \
	    status=$$?; cat $(BUILD)/lint.log; test $$status -eq 0 && test ! -s $(BUILD)/lint.log

# Generic synthesis through read_slang, as the flow reads the design
synth:
	mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang $(LOGIC) --top pll_logic; synth -top pll_logic; stat"

# pll_logic and model.discrete.Logic on the same detector outputs and writes
lockstep:
	mkdir -p $(BUILD)
	$(PYTHON) tb/run_lockstep.py --cycles $(LOCKSTEP_CYCLES) > $(BUILD)/lockstep.log 2>&1; \
	    status=$$?; grep -E '^(cycles|register_reads|cycles_per_second|model_mismatches) = ' $(BUILD)/lockstep.log; \
	    test $$status -eq 0 && grep -q '^model_mismatches = 0$$' $(BUILD)/lockstep.log || { tail -n 40 $(BUILD)/lockstep.log; exit 1; }

# One compiled wrapper per parameter set, for the d_cosim model line
cosim:
	mkdir -p $(dir $(OUT_FILE))
	$(IVERILOG) $(FLAGS) -s accumulator_cosim \
	    -P accumulator_cosim.FRAC=$(FRAC) -P accumulator_cosim.NINT=$(NINT) \
	    -P accumulator_cosim.GAIN=$(GAIN) -P accumulator_cosim.CONTENT=$(CONTENT) \
	    -P accumulator_cosim.MODULUS_LEAD=$(LEAD) \
	    -o $(OUT_FILE) accumulator_cosim.sv accumulator.sv

# The whole logic, started in lock on a channel, for the loop bench
logic-cosim:
	mkdir -p $(dir $(OUT_FILE))
	$(IVERILOG) $(FLAGS) -s pll_logic_cosim \
	    -P pll_logic_cosim.NINT=$(NINT) -P pll_logic_cosim.FRAC=$(FRAC) -P pll_logic_cosim.BAND=$(BAND) \
	    -P pll_logic_cosim.GAIN=$(GAIN) -P pll_logic_cosim.CONTENT=$(CONTENT) \
	    -P pll_logic_cosim.BLEED=$(BLEED) -P pll_logic_cosim.TRIM_HELD=$(HELD) \
	    -o $(OUT_FILE) pll_logic_cosim.sv $(LOGIC)

# ngspice reads the .vvp from its working folder, so the deck runs from there
smoke:
	$(MAKE) cosim $(SMOKE) OUT=build/rtl/smoke/accumulator_cosim.vvp
	cd $(BUILD)/smoke && $(NGSPICE) -b $(abspath ../tests/cases/accumulator_cosim.sp) > smoke.log 2>&1; \
	    status=$$?; test $$status -eq 0 || { tail -n 20 smoke.log; exit 1; }
	$(PYTHON) tb/cosim_check.py $(BUILD)/smoke/smoke.log $(SMOKE) SAMPLES=24 VDD=1.8

logic-smoke:
	$(MAKE) logic-cosim $(LOGIC_SMOKE) OUT=build/rtl/logic_smoke/pll_logic_cosim.vvp
	cd $(BUILD)/logic_smoke && $(NGSPICE) -b $(abspath ../tests/cases/pll_logic_cosim.sp) > smoke.log 2>&1; \
	    status=$$?; test $$status -eq 0 || { tail -n 20 smoke.log; exit 1; }
	$(PYTHON) tb/logic_cosim_check.py $(BUILD)/logic_smoke/samples.txt $(LOGIC_SMOKE) VDD=1.8

clean:
	rm -rf $(BUILD)
