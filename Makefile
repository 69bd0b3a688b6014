# Snevo: sizing, netlists, layout and sign-off of the ESILRO core, one chip at a time
CHIP ?= teg
BUILD := build/$(CHIP)
VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: all build sizing netlist gds extract check-layout signoff test venv clean

all: signoff

build: netlist gds extract

# PYTHON ENVIRONMENT
venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# SIZING, NETLISTS AND LAYOUT
sizing: $(BUILD)/sizing.json

$(BUILD)/sizing.json: configs/$(CHIP).yaml snevo/sizing.py snevo/spiral.py snevo/models.py snevo/config.py snevo/device.py snevo/theory.py snevo/predict.py | $(PYTHON)
	$(PYTHON) -m snevo.sizing configs/$(CHIP).yaml $@

netlist: $(BUILD)/sizing.json | $(PYTHON)
	$(PYTHON) -m snevo.netlist $(BUILD)/sizing.json $(BUILD)

gds: $(BUILD)/sizing.json | $(PYTHON)
	$(PYTHON) -m snevo.layout.core $(BUILD)/sizing.json $(BUILD)/gds/esilro_core.gds

# Magic's R and C netlist by `signoff extract`, with each net's resistors reduced to a tree
extract: netlist gds
	$(PYTHON) -m snevo.reduce $(BUILD)/sizing.json

check-layout: gds
	$(PYTHON_EXE) -m snevo.layout.check $(BUILD)/gds/esilro_core.gds --cell esilro_core

# SIGN-OFF
signoff: build check-layout
	signoff run signoff/esilro_$(CHIP).toml

# TESTS
test: netlist gds
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
