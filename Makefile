# wingspan-sizer build
VENV := .venv
STAMP := $(VENV)/.installed
# Run the package from this tree's src, so that a copy of the tree (a planted fault) builds from its own sources.
# Expand these at recipe time, because the venv may be made by an earlier target of the same make.
PYTHON = $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
WINGSPAN = PYTHONPATH=src $(PYTHON) -m wingspan.cli
CONFIG := signoff/r2r_opamp.toml

.PHONY: all install test tables bench-tables plots netlist layout signoff clean
.NOTPARALLEL:

all: install tables netlist layout signoff

install: $(STAMP)

# Reinstall only when the package description changes
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -e .
	touch $@

test: $(STAMP)
	$(VENV)/bin/python -m pytest

# Build and check every table of both kits; only tables whose inputs changed are rebuilt
tables: $(STAMP)
	$(WINGSPAN) tables

bench-tables: $(STAMP)
	$(WINGSPAN) bench-tables --kit sky130 --corner tt

plots: $(STAMP)
	for device in nfet pfet nfet_lvt pfet_lvt; do $(WINGSPAN) plot-gmid --kit sky130 --device $$device || exit 1; done
	for device in nfet pfet; do $(WINGSPAN) plot-gmid --kit sg13g2 --device $$device || exit 1; done

netlist:
	$(WINGSPAN) netlist

layout:
	$(WINGSPAN) layout

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
