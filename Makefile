PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup tables loop test signoff gds layout crossings mismatch datasheet clean

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: setup
	python3 scripts/gmid.py
	python3 scripts/delays.py

loop: layout
	signoff sim signoff/vesdm2.toml loop_dc --corner tt --at xin=0.5

test: setup
	python3 -m pytest -q tests

signoff: layout
	signoff run signoff/ota.toml
	signoff run signoff/vesdm2.toml

gds: setup
	mkdir -p build/gds
	python3 layout/ota.py build/gds/ota.gds

layout: gds
	signoff extract layout/extract.toml ota
	python3 scripts/merge_fingers.py build/extracted/ota.spice build/extracted/ota_merged.spice

CORES ?= 4
CROSSINGS := ff_hot_low_supply,ff_cold_low_supply,ss_hot_low_rc,ff_cold_high_rc

crossings: layout
	signoff sim sweeps/sweeps.toml clock_generator comparator ota_ac settling startup loop_dc \
		--corner $(CROSSINGS) --samples 0 -j $(CORES) --out build/crossings

mismatch: layout
	signoff sim sweeps/sweeps.toml comparator_offset --samples 40 -j $(CORES) --out build/mismatch_comparator
	signoff sim sweeps/sweeps.toml settling --corner ss_cold --samples 5 -j $(CORES) --out build/mismatch_settling
	signoff sim sweeps/sweeps.toml loop_offset loop_offset_plain --samples 8 -j $(CORES) --out build/mismatch_loop

# plots of the datasheet from the run folder of an earlier `make signoff` or CI run
DATASHEET_RUN ?= build/signoff/vesdm2

datasheet: gds
	python3 scripts/datasheet_plots.py $(DATASHEET_RUN) doc
	python3 layout/plot.py build/gds/ota.gds doc/ota_layout.png

clean:
	rm -rf build
