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
# ngspice processes at a time in make gmid, left empty for the tool's default
JOBS :=

# Run from src and never install the package, because signoff points PYTHONPATH at a
# patched copy of the project.
ROTOR_TRIM := PYTHONPATH=src $(PYTHON) -m rotor_trim

.PHONY: all venv gmid headroom gmid-plots size check-prediction test signoff views clean

all: $(STAMP)
	$(ROTOR_TRIM) compile --spec $(SPEC) --out $(BUILD)
	$(ROTOR_TRIM).dac deck --spec $(SPEC) --out $(BUILD)/benches/dac.sp

# Virtual environment
venv: $(STAMP)

$(STAMP):
	@echo "making $(VENV) from $(BASE_PYTHON)"
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --progress-bar off $(PACKAGES)
	touch $@

# gm/ID tables; the tool rebuilds only those whose deck, generator, kit files or ngspice changed
gmid: $(STAMP)
	$(ROTOR_TRIM) gmid --out $(GMID) $(if $(JOBS),--jobs $(JOBS))

headroom: gmid
	$(ROTOR_TRIM) headroom --tables $(GMID) > doc/studies/headroom.md.partial || { rm -f doc/studies/headroom.md.partial; exit 1; }
	mv doc/studies/headroom.md.partial doc/studies/headroom.md

gmid-plots: gmid
	PYTHONPATH=src $(PYTHON) doc/studies/gmid_plots.py --tables $(GMID) --out doc/studies

# Sizing from the targets and the tables
DESIGN := $(BUILD)/design.toml

size: gmid
	$(ROTOR_TRIM) size --spec $(SPEC) --out $(DESIGN)

# Predicted Rx, gm and branch currents against an ngspice operating point at tt 27 C
check-prediction: size
	$(ROTOR_TRIM).prediction $(DESIGN) --out $(BUILD)/prediction/tt

# Unit tests, layout check and sign-off
test: all gmid check-prediction
	PYTHONPATH=src $(PYTHON) -m pytest tests
	PYTHONPATH=src $(PYTHON) -m rotor_trim.layout_check $(BUILD)/gds/*.gds
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

signoff:
	signoff run $(CONFIG)

# Committed small views
views: all
	mkdir -p netlists lef benches
	cp $(BUILD)/netlists/*.spice netlists/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/benches/dac.sp benches/

clean:
	rm -rf $(BUILD) .pytest_cache
	find src tests -name __pycache__ -prune -exec rm -rf {} +
