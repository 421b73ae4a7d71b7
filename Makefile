# rotor-trim build

# Call the pyenv interpreter by its own path, because the shim on PATH needs a HOME.
BASE_PYTHON ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.7/bin/python3) /usr/bin/python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy klayout pytest matplotlib
# Name the stamp by the package list, so that a changed list installs again
STAMP := $(VENV)/.installed-$(shell echo $(PACKAGES) | cksum | cut -d' ' -f1)

SPEC := specs/cccta.toml
BUILD := build
CONFIG := signoff/cccta.toml
GMID := $(BUILD)/gmid
DESIGN := $(BUILD)/design.toml
# ngspice processes at a time in make gmid, left empty for the tool's default
JOBS :=

# Run from src and never install the package, because signoff points PYTHONPATH at a
# patched copy of the project.
ROTOR_TRIM := PYTHONPATH=src $(PYTHON) -m rotor_trim

.PHONY: all venv gmid headroom gmid-plots size check-prediction check-block test mc signoff views clean

all: $(DESIGN) | $(STAMP)
	$(ROTOR_TRIM) compile --spec $(SPEC) --design $(DESIGN) --out $(BUILD)
	$(ROTOR_TRIM).block $(DESIGN) --out $(BUILD)/netlists/cccta.spice
	$(ROTOR_TRIM).dac deck --spec $(SPEC) --design $(DESIGN) --out $(BUILD)/benches/dac.sp

# Virtual environment
venv: $(STAMP)

$(STAMP):
	@echo "making $(VENV) from $(BASE_PYTHON)"
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --progress-bar off $(PACKAGES)
	touch $@

# gm/ID tables; the tool rebuilds only those whose deck, generator, kit files or ngspice changed.
# The sizing depends on GMID_LIST, which lists each table's size and time and is rewritten only
# when that list changes, so a run that rebuilds nothing does not resize. make all runs the tool
# only when the list is missing, and make gmid or make size every time.
GMID_LIST := $(BUILD)/gmid.list

define gmid_tables
	$(ROTOR_TRIM) gmid --out $(GMID) $(if $(JOBS),--jobs $(JOBS))
	find $(GMID)/ -maxdepth 1 -name '*.npz' -printf '%f %s %T@\n' | LC_ALL=C sort > $(GMID_LIST).partial
	if cmp -s $(GMID_LIST).partial $(GMID_LIST); then rm $(GMID_LIST).partial; else mv $(GMID_LIST).partial $(GMID_LIST); fi
endef

gmid: | $(STAMP)
	$(gmid_tables)

$(GMID_LIST): | $(STAMP)
	$(gmid_tables)

headroom: gmid
	$(ROTOR_TRIM) headroom --tables $(GMID) > doc/studies/headroom.md.partial || { rm -f doc/studies/headroom.md.partial; exit 1; }
	mv doc/studies/headroom.md.partial doc/studies/headroom.md

gmid-plots: gmid
	PYTHONPATH=src $(PYTHON) doc/studies/gmid_plots.py --tables $(GMID) --out doc/studies

# Sizing from the targets and the tables, again only when one of them or the sizing's code changed
SIZING_SOURCES := $(addprefix src/rotor_trim/,sizing.py mismatch.py loops.py prediction.py circuit.py) \
	$(wildcard src/rotor_trim/gmid/*.py)

# Keep the name of the specification in a file of its own, rewritten only when SPEC names
# another one, so that make size SPEC=specs/other.toml sizes again.
SPEC_NAME := $(BUILD)/design.spec
$(shell mkdir -p $(BUILD) && { echo '$(SPEC)' | cmp -s - $(SPEC_NAME) || echo '$(SPEC)' > $(SPEC_NAME); })

# Run the table check ahead of the sizing in a make of its own, because a parallel make
# could otherwise size from tables that are still being rebuilt.
size: | $(STAMP)
	$(MAKE) gmid
	$(MAKE) $(DESIGN)

$(DESIGN): $(SPEC) $(SPEC_NAME) $(SIZING_SOURCES) $(GMID_LIST) | $(STAMP)
	$(ROTOR_TRIM) size --spec $(SPEC) --out $(DESIGN)

# Predicted Rx, gm and branch currents against an ngspice operating point at tt 27 C
check-prediction: $(DESIGN) | $(STAMP)
	$(ROTOR_TRIM).prediction $(DESIGN) --out $(BUILD)/prediction/tt

# The block netlist, with its real mirrors, arrays and trim inputs, against the same predictions
check-block: all
	$(ROTOR_TRIM).opbench check $(DESIGN) --netlist $(BUILD)/netlists/cccta.spice --out $(BUILD)/prediction/block

# Unit tests, layout check and sign-off
test: all gmid check-prediction check-block
	PYTHONPATH=src $(PYTHON) -m pytest tests
	PYTHONPATH=src $(PYTHON) -m rotor_trim.layout_check $(BUILD)/gds/*.gds
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

signoff:
	signoff run $(CONFIG)

# Z offset, standing currents and supply current over 400 samples at every corner, about 90 minutes on three cores.
# Never part of make test.
mc: all
	PYTHONPATH=src $(PYTHON) doc/studies/mc.py

# Committed small views, the block's netlist among them
views: all
	mkdir -p netlists lef benches
	cp $(BUILD)/netlists/trim_*.spice $(BUILD)/netlists/cccta.spice netlists/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/benches/dac.sp benches/

clean:
	rm -rf $(BUILD) .pytest_cache
	find src tests -name __pycache__ -prune -exec rm -rf {} +
