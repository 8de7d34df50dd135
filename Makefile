# jalousie build and test targets

BUILD     := build
RTL_DIR   := $(BUILD)/rtl
COSIM_DIR := $(BUILD)/cosim
MODEL_DIR := $(BUILD)/models
GDS_DIR   := $(BUILD)/gds
DRAWN_DIR := $(BUILD)/layout

PYTHON         := python3
SIGNOFF        := signoff
IVERILOG       := iverilog
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale
VVP            := vvp
NGSPICE        := ngspice
VERILATOR_ARGS  = -j 1 --assert --top-module jalousie_seq_cosim \
                  --CFLAGS -DVL_USER_STOP_MAYBE --CFLAGS -DVL_USER_FATAL \
                  --CFLAGS -include --CFLAGS $(abspath $(COSIM_STOP))

SEQ_RTL    := rtl/jalousie_seq.sv
COSIM_RTL  := rtl/jalousie_seq_cosim.sv
COSIM_STOP := rtl/cosim_stop.h
SEQ_TB     := tb/jalousie_seq_tb.sv
RESET_TB   := tb/jalousie_seq_reset_tb.sv
LOGIC_TB   := tb/jalousie_logic_tb.sv
PATHS_TB   := tb/jalousie_switch_paths.sv
MODEL      := model/jalousie_model.sv
# The model's typical parameters of each variant
VARIANT    := jalousie
TYPICAL_jalousie    := model/typical/jalousie_model_params.svh
TYPICAL_jalousie_hp := model/typical_hp/jalousie_model_params.svh
TYPICAL    := $(TYPICAL_$(VARIANT))

COSIM_LIB := $(COSIM_DIR)/jalousie_seq_cosim.so
SEQ_VVP   := $(RTL_DIR)/jalousie_seq_tb.vvp
RESET_VVP := $(RTL_DIR)/jalousie_seq_reset_tb.vvp
SEQ_LOG   := $(RTL_DIR)/jalousie_seq_tb.log
RESET_LOG := $(RTL_DIR)/jalousie_seq_reset_tb.log
LOGIC_VVP := $(RTL_DIR)/$(VARIANT)_logic_tb.vvp
LOGIC_LOG := $(RTL_DIR)/$(VARIANT)_logic_tb.log

.PHONY: all deps models layout decks generated picture test top flow cosim rtl-test seq-rtl seq-reset logic-bench \
        model-params datasheet touchstone iip3 clean

all: cosim models layout decks test

# Files of the sky130A PDK that the build and the tests read
KIT_DIODES := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_diodes.spice
KIT_MAGIC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech

$(KIT_DIODES) $(KIT_MAGIC):
	@if [ -z "$(PDK_ROOT)" ]; then \
	  echo "error: PDK_ROOT is not set. Set it to the folder that holds sky130A." >&2; \
	else \
	  echo "error: $@ is missing. PDK_ROOT ($(PDK_ROOT)) holds no complete sky130A." >&2; \
	fi; exit 1

# Well junction cards from the PDK
WELL_DIODES := $(MODEL_DIR)/well_diodes.spice

models: $(WELL_DIODES)

$(WELL_DIODES): scripts/well_diodes.py $(KIT_DIODES)
	$(PYTHON) scripts/well_diodes.py $@

# Drawn cores, with the path resistances and well diodes taken from each.
# circuits/core_wiring*.spice and circuits/wells*.spice are committed copies of
# the last two; make generated refreshes them, and signoff holds them equal.
# Both cores come from one script, which reads the core's own schematic.
CORE_GDS     := $(GDS_DIR)/jalousie_core.gds
CORE_WIRING  := $(DRAWN_DIR)/core_wiring.spice
CORE_WELLS   := $(DRAWN_DIR)/wells.spice
CORE_PNG     := doc/jalousie_core.png
CORE_MAGIC   := $(BUILD)/extracted/jalousie_core.spice
CORE_MERGED  := $(BUILD)/merged/jalousie_core.spice
CORE_FINGERS := $(BUILD)/merged/jalousie_core_fingers.spice

HP_GDS     := $(GDS_DIR)/jalousie_hp_core.gds
HP_WIRING  := $(DRAWN_DIR)/core_wiring_hp.spice
HP_WELLS   := $(DRAWN_DIR)/wells_hp.spice
HP_PNG     := doc/jalousie_hp_core.png
HP_MAGIC   := $(BUILD)/extracted/jalousie_hp_core.spice
HP_MERGED  := $(BUILD)/merged/jalousie_hp_core.spice
HP_FINGERS := $(BUILD)/merged/jalousie_hp_core_fingers.spice

# The gate driver of each variant, drawn from circuits/gate_driver.spice. The
# hp cell is a wrapper that sets the driver's multipliers.
DRIVER_GDS    := $(GDS_DIR)/gate_driver.gds
DRIVER_HP_GDS := $(GDS_DIR)/gate_driver_hp.gds

# The analog macro of each variant, its core with the driver above it
MACRO_GDS       := $(GDS_DIR)/jalousie_macro.gds
MACRO_MERGED    := $(BUILD)/merged/jalousie_macro.spice
MACRO_HP_GDS    := $(GDS_DIR)/jalousie_hp_macro.gds
MACRO_HP_MERGED := $(BUILD)/merged/jalousie_hp_macro.spice

# LEF abstracts of the drawn blocks, written from each GDS. The ports come
# from the block's schematic, and the listed ones are digital inputs.
LEF_DIR   := $(BUILD)/lef
LEF_CELLS := jalousie_core jalousie_hp_core gate_driver gate_driver_hp jalousie_macro jalousie_hp_macro
LEFS      := $(patsubst %,$(LEF_DIR)/%.lef,$(LEF_CELLS))
INPUTS_jalousie_core      := g_tx_series,g_tx_shunt,g_rx_series,g_rx_shunt
INPUTS_jalousie_hp_core   := $(INPUTS_jalousie_core)
INPUTS_gate_driver        := en_tx,en_rx
INPUTS_gate_driver_hp     := en_tx,en_rx
INPUTS_jalousie_macro     := en_tx,en_rx
INPUTS_jalousie_hp_macro  := en_tx,en_rx

layout: $(CORE_GDS) $(CORE_MERGED) $(CORE_FINGERS) $(HP_GDS) $(HP_MERGED) $(HP_FINGERS) $(DRIVER_GDS) $(DRIVER_HP_GDS) \
        $(MACRO_MERGED) $(MACRO_HP_MERGED) $(LEFS)

$(CORE_GDS) $(CORE_WIRING) $(CORE_WELLS) &: layout/jalousie_core.py circuits/switch_arm.spice circuits/jalousie_core.spice
	$(PYTHON) layout/jalousie_core.py --gds $(CORE_GDS) --wiring $(CORE_WIRING) --wells $(CORE_WELLS)

$(HP_GDS) $(HP_WIRING) $(HP_WELLS) &: layout/jalousie_core.py circuits/switch_arm.spice circuits/jalousie_hp_core.spice
	$(PYTHON) layout/jalousie_core.py --core jalousie_hp_core --gds $(HP_GDS) --wiring $(HP_WIRING) --wells $(HP_WELLS)

$(DRIVER_GDS): layout/gate_driver.py layout/jalousie_core.py circuits/gate_driver.spice
	$(PYTHON) layout/gate_driver.py --gds $@

$(DRIVER_HP_GDS): layout/gate_driver.py layout/jalousie_core.py circuits/gate_driver.spice circuits/gate_driver_hp.spice
	$(PYTHON) layout/gate_driver.py --cell gate_driver_hp --gds $@

# Magic's extraction of each drawn core, and from it the netlists that the
# benches simulate: identical fingers merged with m, and every finger for the
# merge check. Both take Magic's 0.12 fF/um2 at the drawn well areas out of its
# capacitors between each body and deep n-well and each deep n-well and VSS,
# because the well diodes count those junctions, and keep the wiring that is
# left. While a core's extracted key is set, signoff extract writes that
# netlist in place of Magic's, so core_netlist is emptied for this call.
$(CORE_MAGIC): $(CORE_GDS) signoff/core.toml circuits/switch_arm.spice circuits/jalousie_core.spice | $(KIT_MAGIC)
	$(SIGNOFF) extract signoff/core.toml jalousie_core -D core_netlist= --out $(BUILD)/signoff/extract

$(CORE_MERGED) $(CORE_FINGERS) &: $(CORE_MAGIC) $(CORE_WELLS) scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $(CORE_MAGIC) --wells $(CORE_WELLS) --merged $(CORE_MERGED) --fingers $(CORE_FINGERS)

$(HP_MAGIC): $(HP_GDS) signoff/core_hp.toml circuits/switch_arm.spice circuits/jalousie_hp_core.spice | $(KIT_MAGIC)
	$(SIGNOFF) extract signoff/core_hp.toml jalousie_hp_core -D core_netlist= --out $(BUILD)/signoff/extract_hp

$(HP_MERGED) $(HP_FINGERS) &: $(HP_MAGIC) $(HP_WELLS) scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $(HP_MAGIC) --wells $(HP_WELLS) --merged $(HP_MERGED) --fingers $(HP_FINGERS)

# Each macro is drawn from its core's and driver's GDS, extracted by its own
# configuration and merged as its core is. Arguments: macro, core, driver,
# core GDS, driver GDS, the core's wells and the configuration.
define MACRO_RULES
$(GDS_DIR)/$(1).gds: layout/macro.py layout/lef.py layout/jalousie_core.py circuits/$(1).spice $(4) $(5)
	$(PYTHON) layout/macro.py --cell $(1) --schematic circuits/$(1).spice --core $(4) $(2) --driver $(5) $(3) --gds $$@

$(BUILD)/extracted/$(1).spice: $(GDS_DIR)/$(1).gds $(7) circuits/$(1).spice | $(KIT_MAGIC)
	$(SIGNOFF) extract $(7) $(1) -D macro_netlist= --out $(BUILD)/signoff/extract_$(1)

$(BUILD)/merged/$(1).spice $(BUILD)/merged/$(1)_fingers.spice &: $(BUILD)/extracted/$(1).spice $(6) scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $$< --wells $(6) --merged $(BUILD)/merged/$(1).spice --fingers $(BUILD)/merged/$(1)_fingers.spice
endef

$(eval $(call MACRO_RULES,jalousie_macro,jalousie_core,gate_driver,$(CORE_GDS),$(DRIVER_GDS),$(CORE_WELLS),signoff/macro.toml))
$(eval $(call MACRO_RULES,jalousie_hp_macro,jalousie_hp_core,gate_driver_hp,$(HP_GDS),$(DRIVER_HP_GDS),$(HP_WELLS),signoff/macro_hp.toml))

$(LEF_DIR)/%.lef: $(GDS_DIR)/%.gds circuits/%.spice layout/lef.py
	$(PYTHON) layout/lef.py $< $@ --schematic circuits/$*.spice --inputs "$(INPUTS_$*)"

generated: $(CORE_WIRING) $(CORE_WELLS) $(HP_WIRING) $(HP_WELLS)
	cp $(CORE_WIRING) $(CORE_WELLS) $(HP_WIRING) $(HP_WELLS) circuits/

# The hp core is over three times as wide, so its picture is drawn wider.
picture: $(CORE_GDS) $(HP_GDS)
	$(PYTHON) layout/plot_core.py $(CORE_GDS) $(CORE_PNG) --width 1200
	$(PYTHON) layout/plot_core.py $(HP_GDS) $(HP_PNG) --width 1600

# Datasheet curves and tables from whole runs of both variants, each of its
# whole switch and of its core. RUN_NAME says which runs jalousie's were, for
# example the CI run of a commit, and HP_RUN_NAME which runs jalousie_hp's were.
SIGNOFF_RUN    := $(BUILD)/signoff/jalousie
CORE_RUN       := $(BUILD)/signoff/core
HP_SIGNOFF_RUN := $(BUILD)/signoff/jalousie-hp
HP_CORE_RUN    := $(BUILD)/signoff/core-hp
HP_RUN_NAME    ?= $(RUN_NAME)

datasheet: deps
	@test -n "$(RUN_NAME)" || { echo "make datasheet needs RUN_NAME, the name of the runs" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py --run $(SIGNOFF_RUN) --core-run $(CORE_RUN) --name "$(RUN_NAME)" \
	  --hp-run $(HP_SIGNOFF_RUN) --hp-core-run $(HP_CORE_RUN) --hp-name "$(HP_RUN_NAME)"

# Three-port Touchstone files of every corner and mode, from the sp benches
# of the same whole runs
TOUCHSTONE_DIR := $(BUILD)/touchstone

touchstone: deps
	$(PYTHON) scripts/touchstone.py --out $(TOUCHSTONE_DIR) \
	  --run jalousie=$(SIGNOFF_RUN):signoff/jalousie.toml --run jalousie_hp=$(HP_SIGNOFF_RUN):signoff/jalousie_hp.toml

# IIP3 of both variants at tt from the iip3 bench, recorded with the commit
# and the commands that made it. The record is committed, and a failed run
# is written as failed and fails the target.
IIP3_RECORD := doc/datasheet/iip3.rst

iip3: deps models layout
	$(PYTHON) scripts/iip3.py --out $(IIP3_RECORD) --runs $(BUILD)/iip3

# jalousie_hp's copies of the bench decks: its top level, and the number of
# devices in a stack, the PA's rated power and a p1db sweep to +22 dBm
HP_DECKS  := $(patsubst benches/%.sp,$(BUILD)/benches/jalousie_hp/%.sp,$(wildcard benches/*.sp))
HP_PARAMS := stack=4 pa_dbm=15 sweep_stop=2.4u

decks: $(HP_DECKS)

$(BUILD)/benches/jalousie_hp/%.sp: benches/%.sp scripts/variant_decks.py Makefile
	$(PYTHON) scripts/variant_decks.py $< $@ --top jalousie_hp $(HP_PARAMS)

# Python packages of the measurement
deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p $(BUILD)
	@touch $@

# Measurement and sequencer tests
test: deps rtl-test | $(KIT_DIODES) $(KIT_MAGIC)
	$(PYTHON) -m pytest -q tests

# Whole circuit with the sequencer at the typical corner
top: deps cosim models layout
	@echo "Running the top bench at tt: the whole switch on the merged extraction with its sequencer in d_cosim,"
	@echo "from RX to TX and back at the default gap. It takes about 2 minutes in one ngspice thread on an"
	@echo "8-core machine and prints nothing until it is done."
	$(SIGNOFF) sim signoff/jalousie.toml top --corner tt

# Sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	@flow/run.sh

# d_cosim library
# vlnggen takes the library name from a source ending in .v. With only .sv
# sources it writes a library named .so, which we rename after the build.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(SEQ_RTL) $(COSIM_RTL) $(COSIM_STOP)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- $(VERILATOR_ARGS) $(abspath $(SEQ_RTL) $(COSIM_RTL)) < /dev/null
	mv $(COSIM_DIR)/.so $@

# Icarus testbenches
rtl-test: seq-rtl seq-reset
	@grep -qx 'failures = 0' $(SEQ_LOG)
	@grep -qx 'unknown_outputs = 0' $(RESET_LOG)

seq-rtl: $(SEQ_VVP)
	@$(VVP) -n $< > $(SEQ_LOG); status=$$?; cat $(SEQ_LOG); \
	  test $$status -eq 0 && grep -q '^failures = [0-9]*$$' $(SEQ_LOG)

seq-reset: $(RESET_VVP)
	@$(VVP) -n $< > $(RESET_LOG); status=$$?; cat $(RESET_LOG); \
	  test $$status -eq 0 && grep -q '^unknown_outputs = [0-9]*$$' $(RESET_LOG)

# Sequencer around the real-number model at its typical parameters
logic-bench: $(LOGIC_VVP)
	@$(VVP) -n $< > $(LOGIC_LOG); status=$$?; cat $(LOGIC_LOG); \
	  test $$status -eq 0 && grep -q '^failures = [0-9]*$$' $(LOGIC_LOG)

$(LOGIC_VVP): $(LOGIC_TB) $(PATHS_TB) $(SEQ_RTL) $(MODEL) $(TYPICAL) | $(RTL_DIR)
	@$(IVERILOG) $(IVERILOG_FLAGS) -I $(dir $(TYPICAL)) -o $@ $(LOGIC_TB) $(PATHS_TB) $(SEQ_RTL) $(MODEL)

# The model's typical parameters, from the model bench at tt. The file is
# committed, so the logic bench needs no simulation of the switch.
CONFIG_jalousie    := signoff/jalousie.toml
CONFIG_jalousie_hp := signoff/jalousie_hp.toml
RUN_jalousie       := jalousie
RUN_jalousie_hp    := jalousie-hp
MODEL_RUN := $(BUILD)/signoff/$(RUN_$(VARIANT)).sim.model/spec/model/tt

model-params: models layout decks
	$(SIGNOFF) sim $(CONFIG_$(VARIANT)) model --corner tt
	@mkdir -p $(dir $(TYPICAL))
	@{ echo "// Generated by make model-params from the model bench at tt. Do not edit."; \
	   cat $(MODEL_RUN)/jalousie_model_params.svh; } > $(TYPICAL)

$(SEQ_VVP): $(SEQ_TB) $(SEQ_RTL) | $(RTL_DIR)
	@$(IVERILOG) $(IVERILOG_FLAGS) -o $@ $^

$(RESET_VVP): $(RESET_TB) $(SEQ_RTL) | $(RTL_DIR)
	@$(IVERILOG) $(IVERILOG_FLAGS) -o $@ $^

$(RTL_DIR):
	@mkdir -p $@

clean:
	rm -rf $(BUILD)
