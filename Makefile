PDK_ROOT ?= /opt/pdk
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY    := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

YOSYS  ?= yosys
PYTHON ?= python3

# LOGIC NETLISTS
LOGIC_DIR := build/logic
LOGIC_MODULES := hub_match_decoder hub_match_encoder
LOGIC_NETLISTS := $(LOGIC_MODULES:%=$(LOGIC_DIR)/%.spice)

# Subcircuit port order, buses expanded bit 0 first, then VDD VSS
hub_match_decoder_PORTS := WLP WA WS
hub_match_encoder_PORTS := CLK RESET_B MATCH VALID ADDR

.PHONY: all deps netlist stimulus top layout layout-png test check macro model logic rules crossings latch-offset flow clean
.SECONDARY: $(LOGIC_MODULES:%=$(LOGIC_DIR)/%.json)

all: deps netlist stimulus top layout

# PYTHON PACKAGES
# Every PyPI package that the Python of hubmatch/, scripts/, layout/ and tests/ imports: numpy for the measurements,
# klayout for the drawing and the rules script, matplotlib for the datasheet plots and pytest for the tests. Each
# comes from PyPI when missing. The PCell library that the drawing imports comes with the kit.
PY_PACKAGES := numpy pytest klayout matplotlib

deps:
	@$(PYTHON) -c 'import numpy, pytest, klayout.db, klayout.lay, matplotlib' 2>/dev/null || \
		PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore $(PY_PACKAGES)

ENCODER_INPUTS := $(LOGIC_DIR)/hub_match_encoder_inputs.spice

netlist: $(LOGIC_NETLISTS) $(ENCODER_INPUTS)

$(LOGIC_DIR):
	mkdir -p $@

$(LOGIC_DIR)/%.json: rtl/%.sv scripts/synth.tcl | $(LOGIC_DIR)
	TMPDIR=/tmp TOP=$* RTL=$< LIBERTY=$(LIBERTY) OUT=$@ \
		$(YOSYS) -q -l $(LOGIC_DIR)/$*.log -c scripts/synth.tcl

$(LOGIC_DIR)/%.spice: $(LOGIC_DIR)/%.json scripts/spice_from_yosys.py
	$(PYTHON) scripts/spice_from_yosys.py $< $@ --top $* \
		--ports $($*_PORTS) --cells $(CELL_SPICE)

# The encoder's input gates alone load the live MATCH lines of the benches that hold a few entries.
$(ENCODER_INPUTS): $(LOGIC_DIR)/hub_match_encoder.spice scripts/encoder_inputs.py
	$(PYTHON) scripts/encoder_inputs.py $< $@

# BENCH STIMULUS
stimulus:
	$(PYTHON) -m hubmatch.build_stimulus --out build/stimulus

# TOP LEVEL
# The regular levels are typed out by their script and committed; this fails when they differ from it.
GENERATED := spice/hub_match.spice spice/match_array.spice benches/array_slice.spice benches/slice.spice \
	benches/search_view.spice benches/row_view.spice benches/model_row_view.spice

top:
	$(PYTHON) spice/hub_match_netlist.py --out build/generated
	for file in $(GENERATED); do cmp build/generated/$$file $$file || exit 1; done

# DRAWN ROW
# The kit's PCells load through KLAYOUT_PATH; bytecode goes outside the tree.
PYTHON_EXE ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS := build/layout/match_core.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/match_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) PYTHONPYCACHEPREFIX=/tmp/hubmatch-pycache \
		$(PYTHON_EXE) layout/match_core.py --out $@

layout-png: $(LAYOUT_GDS)
	PYTHONPYCACHEPREFIX=/tmp/hubmatch-pycache $(PYTHON_EXE) layout/plot.py --gds $< --out doc/match_core_layout.png

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: all test rules
	signoff run signoff/match_core.toml | tee build/signoff_match_core.log
	signoff run signoff/hub_match.toml | tee build/signoff_hub_match.log
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
	tail -n 1 build/signoff_match_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	tail -n 1 build/signoff_hub_match.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

macro: all
	signoff sim signoff/hub_match.toml macro --corner tt

# MODEL
# The model bench at one corner, as signoff runs it at every corner: MODEL_CORNER=slow for another.
MODEL_CORNER ?= tt

model: all
	signoff sim signoff/hub_match.toml model --corner $(MODEL_CORNER)

# LOGIC BENCH
# The self-checking and reset testbenches in Icarus, on the RTL and on its mapping to the kit's cells.
logic:
	$(PYTHON) scripts/logic_bench.py

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI; the record goes to doc/.
crossings: all
	$(PYTHON) scripts/crossings.py

# LAYOUT RULES
# LU.b and the wide-metal spacings, measured by the project's own script besides the kit's deck.
rules: deps $(LAYOUT_GDS)
	$(PYTHON) scripts/layout_rules.py $(LAYOUT_GDS) match_core

# LATCH OFFSET
# Not part of check: the 30 samples at slow take about 20 minutes on two cores.
LATCH_SAMPLES := 30
LATCH_RUNS := build/latch_offset

latch-offset:
	mkdir -p build
	signoff sim signoff/hub_match.toml latch_offset --corner slow --samples $(LATCH_SAMPLES) -j 2 --out $(LATCH_RUNS) \
		> build/latch_offset.log || { cat build/latch_offset.log; exit 1; }
	cat build/latch_offset.log
	PYTHONPYCACHEPREFIX=/tmp/pycache $(PYTHON) -m hubmatch.latch_offset build/latch_offset.log \
		$(LATCH_RUNS)/spec/latch_offset --samples $(LATCH_SAMPLES) --out doc/latch_offset.rst \
		--record doc/latch_offset.csv

# LOGIC FLOW
# The stock OpenROAD flow on the logic, timed at slow and fast, in build/flow/run.
flow:
	$(PYTHON) scripts/flow.py

clean:
	rm -rf build
