# -----------------------------------------------------------------------------
# Makefile : RIESH simulations, tests and sign-off
# -----------------------------------------------------------------------------

CONFIG  := signoff/riesh.toml
VENV    := .venv
PYTHON  := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
TYPICAL := func ac dc idd step chop noise loop preamp filter
CORES   ?= 2

.PHONY: all venv typical test unit model signoff plots records layout gds extracted crossings spread \
        drift sensitivity clean

all: typical

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

# channel at typical, schematic; misses on signoff/pending pass
typical: venv extracted
	@PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) benches/typical.py $(CONFIG) $(TYPICAL)

unit: venv model
	$(PYTHON) -m pytest -q tests

# channel model under its self-checking testbench
model:
	mkdir -p build/model
	iverilog -g2012 -o build/model/riesh_model_tb.vvp model/riesh_model.sv model/riesh_model_tb.sv
	vvp -n build/model/riesh_model_tb.vvp

# the channel on the extracted array, then the array in its own configuration
signoff: venv extracted
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/stages.toml

test: unit signoff
	@echo "Pending items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true

# datasheet curves and tables from a run's spec folder, COMMIT where it is not
# the newest commit holding the run's inputs
RUN    ?= build/signoff/riesh/spec
COMMIT ?=
plots: venv
	$(PYTHON) doc/plots.py $(RUN) $(if $(COMMIT),--commit $(COMMIT))
	$(PYTHON) doc/results.py $(RUN) $(if $(COMMIT),--commit $(COMMIT))

# model records from the same run, outside CI; MODEL where the model bench
# ran in another folder than RUN/model
MODEL ?=
records: venv
	$(PYTHON) model/records.py $(RUN) $(if $(MODEL),--model $(MODEL)) $(if $(COMMIT),--commit $(COMMIT))

# drawn array: GDS and its picture, then Magic's extraction with the fingers merged
# and the wiring capacitance of mirrored nets printed
layout: gds
	$(KLAYOUT_PYTHON) layout/snapshot.py build/layout/stages.gds doc/stages_layout.png

gds:
	$(KLAYOUT_PYTHON) layout/stages.py build/layout/stages.gds

extracted: gds
	signoff extract signoff/stages.toml stages -D merged=
	python3 layout/merge_fingers.py build/extracted/stages.spice circuits/stages.spice \
	  build/extracted/stages_merged.spice
	python3 layout/stages.py --coupling build/extracted/stages_merged.spice

# each block's shortest bench at the corner crossings, outside CI
CROSSINGS := fast_hot_low,fast_hot,slow_low_rc,fast_high_rc
CROSSING_BENCHES := loop preamp filter levelbuf chopdrv levels stack offset ofsdac biasdac ac dc

# a missed row there still leaves its figure, so the table is written either way
crossings: venv
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSINGS) --samples 0 --schematic --out build/signoff/crossings
	$(PYTHON) doc/crossings.py

# chopped untrimmed offset over mismatch samples at tt, outside CI; a failed
# sample still leaves the others, so the table is written either way
SPREAD_SAMPLES := 30
spread: venv extracted
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/spread.toml spread --corner tt \
	  --samples $(SPREAD_SAMPLES) -j $(CORES) --out build/signoff/spread
	$(PYTHON) doc/spread.py build/signoff/spread/spec --samples $(SPREAD_SAMPLES)

# trimmed offset at the supply and temperature ends over 16 draws, outside CI;
# a missed or failed sample still leaves the others, so the record is written
# either way
DRIFT_SAMPLES := 16
DRIFT_CORNERS := slow,slow_cold,typical_cold
drift: venv extracted
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/drift.toml drift --corner $(DRIFT_CORNERS) \
	  --samples $(DRIFT_SAMPLES) -j $(CORES) --out build/signoff/drift
	$(PYTHON) doc/drift.py build/signoff/drift/spec --samples $(DRIFT_SAMPLES)

# chopper pair sensitivities on copies of the chop bench's runs, outside CI
SENSITIVITY_CORNERS := tt,slow,slow_cold,fast
sensitivity: venv extracted
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) chop --corner $(SENSITIVITY_CORNERS) \
	  --samples 0 -j $(CORES) --out build/signoff/sensitivity
	$(PYTHON) benches/sensitivity.py build/signoff/sensitivity --corners $(SENSITIVITY_CORNERS) \
	  --cores $(CORES)

clean:
	rm -rf build
