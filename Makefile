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

# Run the unit tests, then sign off every configuration, and list what is still open
test: library
	$(BIN)/python -m pytest
	status=0; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== open items (signoff/pending)"; grep -v '^#' signoff/pending | grep .; \
	exit $$status

clean:
	rm -rf build
