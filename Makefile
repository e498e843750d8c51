PYTHON_BOOT ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := wv_maj3i_1

.PHONY: library cells test template clean

library: cells
	signoff run signoff/wuvote.toml

cells: $(VENV)/ready
	$(PYTHON) -m wuvote.build $(CELLS)
	$(PYTHON) -m wuvote.area $(CELLS) --out build/doc/area.md

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

template: $(VENV)/ready
	$(PYTHON) template/read_kit.py

$(VENV)/ready: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build/gds build/lef build/place build/route build/connect build/doc build/signoff
