# wingspan-sizer build
VENV := .venv
STAMP := $(VENV)/.installed
# Run the package from this tree's src, so that a copy of the tree (a planted fault) builds from its own sources
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
WINGSPAN := PYTHONPATH=src $(PYTHON) -m wingspan.cli
CONFIG := signoff/r2r_opamp.toml

.PHONY: all install test netlist layout signoff clean
.NOTPARALLEL:

all: install netlist layout signoff

install: $(STAMP)

# Reinstall only when the package description changes
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -e .
	touch $@

test: $(STAMP)
	$(VENV)/bin/python -m pytest

netlist:
	$(WINGSPAN) netlist

layout:
	$(WINGSPAN) layout

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
