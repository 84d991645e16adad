# gusset library build and tests

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Kit cells that the characteriser is held to, and the kit netlist that holds them
KITREF_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
KIT_NETLIST := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Everything the library build reads; the build reruns only when one of these changes
SOURCES := $(shell find gusset rules -name '*.py' -o -name '*.toml') pyproject.toml \
	signoff/gusset.toml signoff/kitref.toml lib/gusset__tt_025C_1v80.lib
STAMP := build/.library

# Counter block: the netlists and what they are made from
COUNTER := build/block/counter
COUNTER_SOURCES := rtl/counter.v block/counter/synth.tcl block/counter/nand_map.v lib/gusset__tt_025C_1v80.lib

.PHONY: all library views datasheets synth test clean

all: library

# Set up the package in its own environment
$(BIN)/python: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

library: $(STAMP)

# Build the cells, extract and characterise them, and characterise the kit's reference cells the same way
$(STAMP): $(BIN)/python $(SOURCES)
	$(BIN)/python -m gusset build
	$(BIN)/python -m gusset fets
	$(BIN)/python -m gusset characterise --extract signoff/gusset.toml
	$(BIN)/python -m gusset characterise $(KITREF_CELLS) --config signoff/kitref.toml --netlist $(KIT_NETLIST) \
		--prefix kitref --out build/kitref --runs build/characterise/kitref
	touch $@

# Refresh the committed abstracts and models from a build
views: library
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/cells/*.cdl cells/

# Write the datasheets from the committed Liberty and the last sign-off run
datasheets: $(BIN)/python
	$(BIN)/python -m gusset datasheets

# Synthesise the counter onto gusset's gated cells, and onto the kit's inv_1 and nand2_1 for comparison
synth: $(COUNTER)/counter.v

$(COUNTER)/counter.v $(COUNTER)/counter_kit.v &: $(COUNTER_SOURCES)
	mkdir -p $(COUNTER)
	COUNTER_NETLIST=$(COUNTER)/counter.v COUNTER_KIT_NETLIST=$(COUNTER)/counter_kit.v \
		yosys -q -l $(COUNTER)/synth.log -c block/counter/synth.tcl

# Sign off every configuration, then run the unit tests, which read some figures of those runs, and list what
# is still open
test: $(STAMP)
	status=0; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== unit tests"; $(BIN)/python -m pytest || status=1; \
	echo "== open items (signoff/pending)"; grep -v '^#' signoff/pending | grep .; \
	exit $$status

clean:
	rm -rf build
