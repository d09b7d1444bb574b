# wingspan-sizer build
VENV := .venv
STAMP := $(VENV)/.installed
# Run the package from this tree's src, so that a copy of the tree (a planted fault) builds from its own sources.
# Expand these at recipe time, because the venv may be made by an earlier target of the same make.
PYTHON = $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
WINGSPAN = PYTHONPATH=src $(PYTHON) -m wingspan.cli
CONFIG := signoff/r2r_opamp.toml

.PHONY: all install test tables bench-tables bench-sizing plots netlist prove prove-tt relaxed passives margin study-input-stage layout signoff ci-time clean
.NOTPARALLEL:

all: install tables netlist prove layout signoff

install: $(STAMP)

# Reinstall only when the package description changes
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -e .
	touch $@

# Run the tests on two workers, the cores that CI has. Let an idle worker take tests queued on the other, because
# a few tests take half a minute each and the default split left one worker idle for about 25 s.
test: $(STAMP)
	$(VENV)/bin/python -m pytest -n 2 --dist worksteal

# Build and check every table of both kits; only tables whose inputs changed are rebuilt. Name another folder to
# build into, as in `make tables TABLES_OUT=build/tables.next`, while others read build/tables.
TABLES_OUT :=
tables: $(STAMP)
	$(WINGSPAN) tables $(if $(TABLES_OUT),--out $(TABLES_OUT))

bench-tables: $(STAMP)
	$(WINGSPAN) bench-tables --kit sky130 --corner tt

plots: $(STAMP)
	for device in nfet pfet nfet_lvt pfet_lvt; do $(WINGSPAN) plot-gmid --kit sky130 --device $$device || exit 1; done
	for device in nfet pfet; do $(WINGSPAN) plot-gmid --kit sg13g2 --device $$device || exit 1; done

# Name cells to write only those, as in `make netlist NETLIST_CELLS="minsel input_stage"`
NETLIST_CELLS :=
netlist:
	$(WINGSPAN) netlist $(foreach cell,$(NETLIST_CELLS),--cell $(cell))

# Prove the Miller amplifier and the folded-cascode OTA of both kits at every corner of their sets and write reports/sizing
BLOCKS := miller folded_cascode
prove:
	for block in $(BLOCKS); do for kit in sky130 sg13g2; do \
	  $(WINGSPAN) size $$(echo $$block | tr _ -) --targets blocks/$${block}_$$kit.toml --cell cells/$$kit/$$block.spice --every-corner --report || exit 1; \
	done; done

# Prove every block at tt only, as CI does, two at a time with each line marked by its block and kit. Start the
# longest first, because the SG13G2 folded cascode's swing run alone takes about 9 s.
PROVE_TT_ORDER := folded_cascode:sg13g2 miller:sky130 folded_cascode:sky130 miller:sg13g2
prove-tt:
	mkdir -p build/sizing
	rm -f build/sizing/prove_tt_*.status
	printf '%s\n' $(PROVE_TT_ORDER) | xargs -P 2 -I{} sh -c 'block=$${1%%:*}; kit=$${1##*:}; \
	  ( $(WINGSPAN) size $$(echo $$block | tr _ -) --targets blocks/$${block}_$$kit.toml --cell cells/$$kit/$$block.spice --out build/sizing/$${block}_$${kit}_tt; \
	    echo $$? > build/sizing/prove_tt_$${block}_$$kit.status ) 2>&1 | sed -u "s/^/$$block $$kit: /"' sh {}
	for pair in $(PROVE_TT_ORDER); do block=$${pair%%:*}; kit=$${pair##*:}; \
	  test "$$(cat build/sizing/prove_tt_$${block}_$$kit.status 2>/dev/null)" = 0 || { echo "prove-tt: $$block on $$kit failed"; exit 1; }; \
	done

# Size each pair of tests/cases/relaxed/pairs.toml strict and relaxed and write reports/sizing/relaxed.csv
relaxed: $(STAMP)
	$(WINGSPAN) relaxed

# Record each resistor body's value at -40, 27 and 125 C beside its card in reports/passives
passives: $(STAMP)
	$(WINGSPAN) passives

# Check the VDS margins of the selector's loop at every corner and write reports/studies/minsel_margin.csv
margin: $(STAMP)
	$(WINGSPAN) margin

# Run the input stage through gm_stage and stage_op at every corner and code, the mirror fault and one timed run
study-input-stage: $(STAMP)
	$(WINGSPAN) study-input-stage
	$(WINGSPAN) study-input-stage --supply
	$(WINGSPAN) study-input-stage --fault
	$(WINGSPAN) study-input-stage --time

bench-sizing: $(STAMP)
	$(WINGSPAN) bench-sizing

layout:
	$(WINGSPAN) layout

signoff:
	signoff run $(CONFIG)

# Run CI on a clean clone of HEAD pinned to two cores and write reports/ci_time.md; not part of CI
ci-time: $(STAMP)
	$(WINGSPAN) ci-time

clean:
	rm -rf build
