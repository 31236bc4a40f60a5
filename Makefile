PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup tables loop test signoff layout clean

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: setup
	python3 scripts/gmid.py
	python3 scripts/delays.py

loop: setup
	signoff sim signoff/vesdm2.toml loop_dc --corner tt --at xin=0.5

test: setup
	python3 -m pytest -q tests

signoff: setup
	signoff run signoff/vesdm2.toml

layout: setup
	mkdir -p build/gds
	python3 layout/ota.py build/gds/ota.gds

clean:
	rm -rf build
