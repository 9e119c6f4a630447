# joist-lna records

PYTHON := .venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_LIB := build/layout-python
SIGNOFF := signoff
CONFIG := signoff/lna.toml
TYPICAL := function power trim sparams noise linearity
EVERY_CORNER := tt,ss_hot,ff_cold,ss_cold
CORNERS := tt,ss_hot

.PHONY: all venv test pytest signoff sparams noise linearity trim loops yin filter gmid oppoint noise-breakdown startup cell-states node-gain layout layout-png model linearity-sweep clean

all: venv layout
	$(SIGNOFF) sim $(CONFIG) $(TYPICAL) --corner tt --samples 0

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# the core's own configuration first, then every row of the macro on the extracted core
signoff: venv layout model
	$(SIGNOFF) run signoff/lna_core.toml
	$(SIGNOFF) run $(CONFIG)

sparams noise linearity trim loops: venv layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# core admittance at the pad, for the filter fit and the pad budget
yin: venv layout
	$(SIGNOFF) sim $(CONFIG) yin --corner tt,ss_hot,ff_cold,ss_cold

filter: venv
	$(PYTHON) -m joist_lna.filter --yin build/yin/core_yin_tt.csv --report doc/filter_fit.txt

gmid: venv
	$(SIGNOFF) sim $(CONFIG) gmid --corner tt,ss_hot,ff_cold,ss_cold

# Operating points on the extracted core. The corners tt and ss_hot run at
# -40, 27 and 120 C, which gives them at their own temperatures too.
SWEPT := tt,ss_hot
UNSWEPT := ff_cold,ss_cold

oppoint: venv build/gds/lna_core.gds
	rm -f build/records/oppoint_*.json
	$(SIGNOFF) sim $(CONFIG) oppoint --corner $(UNSWEPT) --samples 0 -j 2 --out build/scratch/oppoint
	$(SIGNOFF) sim $(CONFIG) oppoint --corner $(SWEPT) --at temp=-40,27,120 --samples 0 -j 2 \
		--out build/scratch/oppoint_temperature
	$(PYTHON) -m joist_lna.records write oppoint --corners $(EVERY_CORNER) --temperatures $(SWEPT) \
		--command "make oppoint" --output doc/operating_points.txt

# noise breakdown on the schematic, because its groups name the core devices by instance and the extraction renumbers them
noise-breakdown: venv
	rm -f build/records/noisebreak_*.json
	$(SIGNOFF) sim $(CONFIG) noisebreak --corner $(CORNERS) --samples 0 --schematic -j 2
	$(PYTHON) -m joist_lna.records write noisebreak --corners $(CORNERS) \
		--command "make noise-breakdown CORNERS=$(CORNERS)" --output doc/noise_breakdown.txt

# bias start-up after a fast and a slow supply ramp, on the extracted core
startup: venv layout
	rm -rf build/startup
	$(SIGNOFF) sim $(CONFIG) startup --corner $(EVERY_CORNER) --samples 0 --out build/startup -j 2
	$(PYTHON) -m joist_lna.startup --run build/startup --corners $(EVERY_CORNER) \
		--command "make startup" --output doc/startup.txt

# every DC state of the constant-gm cell, one process a corner; the sweep itself
# covers -40, 27 and 120 C and 1.14, 1.2 and 1.26 V
PROCESSES := tt,ss_hot,ff_cold

cell-states: venv
	rm -f build/records/cellstates_*.json
	$(SIGNOFF) sim $(CONFIG) cellstates --corner $(PROCESSES) --samples 0 -j 3 --out build/scratch/cellstates
	$(PYTHON) -m joist_lna.cellstates write --corners $(PROCESSES) --command "make cell-states" \
		--output doc/cell_states.txt

# gain from the pad to each stage at the trimmed code, on the extracted core
node-gain: venv layout
	rm -rf build/scratch/nodegain
	$(SIGNOFF) sim $(CONFIG) nodegain --corner $(EVERY_CORNER) --samples 0 -j 2 --out build/scratch/nodegain
	$(PYTHON) -m joist_lna.nodegain write --run build/scratch/nodegain --corners $(EVERY_CORNER) \
		--command "make node-gain" --output doc/node_gain.txt

# The kit's PCells need the klayout module of PYTHON_EXE, so gdstk is installed for that Python.
$(LAYOUT_LIB)/done:
	$(PYTHON_EXE) -m pip install --disable-pip-version-check -q --no-deps --target $(LAYOUT_LIB) gdstk
	touch $@

layout: $(LAYOUT_LIB)/done
	PYTHONPATH=$(LAYOUT_LIB) $(PYTHON_EXE) layout/lna_core.py

# IIP3 across the band and compression with the model fitted at each corner,
# and three points on transistors at tt
linearity-sweep: venv layout model
	rm -f build/records/sweep_*.json
	$(SIGNOFF) sim $(CONFIG) sweep --corner $(EVERY_CORNER) --samples 0 -j 2
	$(PYTHON) -m joist_lna.sweep write --corners $(EVERY_CORNER) --command "make linearity-sweep" \
		--output doc/linearity_sweep.txt --table doc/linearity_sweep.csv

# The model is compiled here and never committed.
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf model/lna.va -o $@

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/lna_core.gds doc/lna_core_layout.png

clean:
	rm -rf build

# datasheet tables and plots from the last whole sign-off run, which this target does not start
RUN := build/signoff/lna

.PHONY: datasheet
datasheet: venv
	$(PYTHON) -m joist_lna.datasheet $(RUN) --config $(CONFIG) --tables doc/datasheet_tables.rst --plots doc/plots

# CPU time of every bench of the last whole sign-off run, which this target does not start
.PHONY: cpu-time
cpu-time: venv
	$(PYTHON) -m joist_lna.cputime --build build/signoff --command "make cpu-time" --output doc/cpu_time.txt
