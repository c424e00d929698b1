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

.PHONY: all deps netlist stimulus top test check macro clean
.SECONDARY: $(LOGIC_MODULES:%=$(LOGIC_DIR)/%.json)

all: deps netlist stimulus top

# PYTHON PACKAGES
# The measurement code imports numpy and the tests run under pytest; both come from PyPI when missing.
PY_PACKAGES := numpy pytest

deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || \
		PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore $(PY_PACKAGES)

netlist: $(LOGIC_NETLISTS)

$(LOGIC_DIR):
	mkdir -p $@

$(LOGIC_DIR)/%.json: rtl/%.sv scripts/synth.tcl | $(LOGIC_DIR)
	TMPDIR=/tmp TOP=$* RTL=$< LIBERTY=$(LIBERTY) OUT=$@ \
		$(YOSYS) -q -l $(LOGIC_DIR)/$*.log -c scripts/synth.tcl

$(LOGIC_DIR)/%.spice: $(LOGIC_DIR)/%.json scripts/spice_from_yosys.py
	$(PYTHON) scripts/spice_from_yosys.py $< $@ --top $* \
		--ports $($*_PORTS) --cells $(CELL_SPICE)

# BENCH STIMULUS
stimulus:
	$(PYTHON) -m hubmatch.build_stimulus --out build/stimulus

# TOP LEVEL
# The regular levels are typed out by their script and committed; this fails when they differ from it.
GENERATED := spice/hub_match.spice spice/match_array.spice benches/array_slice.spice benches/slice.spice

top:
	$(PYTHON) spice/hub_match_netlist.py --out build/generated
	for file in $(GENERATED); do cmp build/generated/$$file $$file || exit 1; done

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: all test
	signoff run signoff/hub_match.toml | tee build/signoff.log
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

macro: all
	signoff sim signoff/hub_match.toml macro --corner tt

clean:
	rm -rf build
