PYTHON_BOOT ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := wv_maj3i_1 wv_majnp_1
MODEL_CELLS := $(CELLS)
# inputs of the generator's tests, drawn and checked but not library cells
PROBES := probe_inv probe_tgate probe_invchain probe_dfrbq
# kit cells of the characteriser check and of the comparison
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_and2_1

.NOTPARALLEL:
.PHONY: library cells probes extract views studies test template clean

# each step reads what the one before it built, so library runs them in this order
library: cells probes extract views studies
	signoff run signoff/wuvote.toml

cells: $(VENV)/ready
	$(PYTHON) -m wuvote.generator.build $(CELLS) --exact-misses
	$(PYTHON) -m wuvote.studies.area $(CELLS) --out build/doc/area.md

probes: $(VENV)/ready
	$(PYTHON) -m wuvote.generator.build $(PROBES) --sources tests/cases/generator --out build/probes --exact-misses
	signoff run signoff/probes.toml --only drc,lvs

extract: $(VENV)/ready
	signoff extract signoff/wuvote.toml $(MODEL_CELLS) $(KIT_CELLS)

views: $(VENV)/ready
	$(PYTHON) -m wuvote.characteriser.characterise $(MODEL_CELLS)
	$(PYTHON) -m wuvote.characteriser.liberty $(MODEL_CELLS)
	$(PYTHON) -m wuvote.characteriser.verilog $(MODEL_CELLS)
	$(PYTHON) -m wuvote.studies.datasheet $(MODEL_CELLS)

studies: $(VENV)/ready
	$(PYTHON) -m wuvote.studies.kitcheck
	signoff sim signoff/wuvote.toml npperiod --out build/signoff/wuvote.sim.npperiod
	$(PYTHON) -m wuvote.studies.comparison $(MODEL_CELLS) --periods build/signoff/wuvote.sim.npperiod/spec/values.csv

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

template: $(VENV)/ready
	$(PYTHON) template/read_kit.py

$(VENV)/ready: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build/gds build/lef build/place build/route build/connect build/doc build/signoff build/probes \
		build/extracted build/characterise build/lib build/verilog
