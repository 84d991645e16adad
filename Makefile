# gusset library build and tests

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all library views test clean

all: library

# Set up the package in its own environment
$(BIN)/python: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

library: $(BIN)/python
	$(BIN)/python -m gusset build
	$(BIN)/python -m gusset fets

# Refresh the committed abstracts and models from a build
views: library
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/cells/*.cdl cells/

# Sign off every configuration, then run the unit tests, which read some figures of those runs, and list what
# is still open
test: library
	status=0; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== unit tests"; $(BIN)/python -m pytest || status=1; \
	echo "== open items (signoff/pending)"; grep -v '^#' signoff/pending | grep .; \
	exit $$status

clean:
	rm -rf build
