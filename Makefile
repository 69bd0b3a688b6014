# Snevo: sizing, netlists, layout and sign-off of the ESILRO core, one chip at a time
CHIP ?= teg
BUILD := build/$(CHIP)
VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python
# One BLAS thread a process: the swing stage's small batched solves gain nothing from more, and the search's workers
# would otherwise take every core each
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all build sizing frontier swing-cases crossings compare-benches netlist gds extract check-layout check-spirals check-tile views signoff datasheet test venv clean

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

# The search over the nine corners, JOBS workers, its pre-layout transients in build/CHIP/rank_N/
# snevo/spiral.py is left out on purpose. The netlist and layout steps compute the spiral models from the
# record's geometry, so a change to the model, spiral_q_halved's among them, never remakes the sizing. The
# modules that only confirm or draw the choice (netlist, tile, batch, bench, record) are left out for the same reason,
# although the record takes its strap and drain leads' squares from the tile's plan.
JOBS ?= 2
$(BUILD)/sizing.json: configs/$(CHIP).yaml snevo/sizing.py snevo/models.py snevo/config.py snevo/device.py snevo/theory.py snevo/predict.py snevo/corners.py snevo/swing.py snevo/frontier.py | $(PYTHON)
	$(PYTHON) -m snevo.sizing configs/$(CHIP).yaml $@ -j $(JOBS)

# The screen's predicted worst 27 C swing against the start-up source voltage of every candidate that starts, into
# build/CHIP/report/frontier.md and frontier.png; the search writes the same
frontier: | $(PYTHON)
	$(PYTHON) -m snevo.frontier configs/$(CHIP).yaml -j $(JOBS)

# The fixed list's pre-layout transients, written into tests/cases/swing_CHIP.json with their digest; not on the CI path
swing-cases: | $(PYTHON)
	$(PYTHON) -m snevo.swing_cases tests/cases/swing_$(CHIP).json -j $(JOBS)

# The crossings study on the extracted core, thirteen cases of process, passives, temperature and supply
crossings: netlist extract | $(PYTHON)
	$(PYTHON) -m snevo.batch $(BUILD)/bench/startup.sp --core $(BUILD)/extracted/esilro_core.spice -j $(JOBS) --out $(BUILD)/crossings --report $(BUILD)/report/crossings.md

# The startup and vmin benches in one stage and in two on the extracted core, every sign-off run of the startup rows
# and a vmin session a corner, into build/CHIP/compare/compare_benches.md; not on the CI path
compare-benches: netlist extract | $(PYTHON)
	$(PYTHON) -m snevo.compare $(BUILD)/sizing.json --core $(BUILD)/extracted/esilro_core.spice -j $(JOBS) --out $(BUILD)/compare

netlist: $(BUILD)/sizing.json | $(PYTHON)
	$(PYTHON) -m snevo.netlist $(BUILD)/sizing.json $(BUILD)

gds: $(BUILD)/sizing.json | $(PYTHON)
	$(PYTHON) -m snevo.layout.core $(BUILD)/sizing.json $(BUILD)/gds/esilro_core.gds
	$(PYTHON) -m snevo.layout.spiral $(BUILD)/sizing.json $(BUILD)/gds
	$(PYTHON) -m snevo.layout.tile $(BUILD)/sizing.json $(BUILD)/gds/esilro.gds

# Magic's R and C netlist by `signoff extract`, with each net's resistors reduced to a tree
extract: netlist gds
	$(PYTHON) -m snevo.reduce $(BUILD)/sizing.json

# The core alone and as the tile places it
check-layout: gds
	$(PYTHON_EXE) -m snevo.layout.check $(BUILD)/gds/esilro_core.gds --cell esilro_core
	$(PYTHON_EXE) -m snevo.layout.check $(BUILD)/gds/esilro.gds --cell esilro_core

# Ports joined by one path of the spiral's metal, no turn on the next, shield apart from P and N
check-spirals: gds
	$(PYTHON_EXE) -m snevo.layout.spiral_check $(BUILD)/gds/spiral_l1.gds --cell spiral_l1
	$(PYTHON_EXE) -m snevo.layout.spiral_check $(BUILD)/gds/spiral_l2.gds --cell spiral_l2

# Each spiral and the core as a black box, their cell types and the nets at their pins against the tile's schematic
check-tile: gds netlist
	$(PYTHON_EXE) -m snevo.layout.tile_check $(BUILD)/gds/esilro.gds --cell esilro --netlist $(BUILD)/netlist --core $(BUILD)/gds/esilro_core.gds --plan $(BUILD)/gds/esilro_plan.json

# LEF of the tile and of the core by Magic, each port a pin on its label's own metal and the rest obstruction,
# with Magic's output in build/CHIP/views/CELL.log
views: gds
	mkdir -p $(BUILD)/views
	for cell in esilro esilro_core; do \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc views/lef.tcl \
			$(BUILD)/gds/$$cell.gds $(BUILD)/views $$cell < /dev/null > $(BUILD)/views/$$cell.log \
			|| { cat $(BUILD)/views/$$cell.log; exit 1; }; \
	done

# SIGN-OFF, then the datasheet from its files
signoff: build check-layout check-spirals check-tile views
	signoff run signoff/esilro_$(CHIP).toml
	$(MAKE) --no-print-directory CHIP=$(CHIP) datasheet

# The datasheet from the files of the last sign-off, which it never reruns, with the crossings when they are made
datasheet: | $(PYTHON)
	$(PYTHON) -m snevo.datasheet $(BUILD)/sizing.json build/signoff/esilro_$(CHIP) --out $(BUILD)/datasheet.md $(if $(wildcard $(BUILD)/report/crossings.md),--crossings $(BUILD)/report/crossings.md)

# TESTS
# JOBS xdist workers, each module on one worker so that a module's costly fixture, such as the batch's
# extracted runs, runs once and not once a worker
test: netlist gds
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadscope tests

clean:
	rm -rf build
