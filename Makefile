PYTHON_BOOT ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := wv_maj3i_1 wv_majnp_1 wv_filtw1_1 wv_filtw2_1
MODEL_CELLS := $(CELLS)
FILTER_CELLS := wv_filtw1_1 wv_filtw2_1
# inputs of the generator's tests, drawn and checked but not library cells
PROBES := probe_inv probe_tgate probe_invchain probe_dfrbq probe_dfrq
# kit cells of the characteriser check and of the comparison
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_and2_1 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd3_1

# one job count for make and for the ngspice pools, which take make's jobserver tokens
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS) --output-sync=target

.PHONY: library cells probes extract filterwidths views studies test template clean kitcheck npperiod comparison \
	$(CELLS:%=cell-%) $(PROBES:%=probe-%) $(MODEL_CELLS:%=extract-%) $(KIT_CELLS:%=extract-%) \
	$(MODEL_CELLS:%=characterise-%)

# each step reads what the one before it built, so library runs them in this order
library: $(VENV)/ready
	$(MAKE) cells probes
	$(MAKE) extract
	$(MAKE) filterwidths
	$(MAKE) views
	$(MAKE) studies
	signoff run signoff/wuvote.toml

cells: $(CELLS:%=cell-%)
	cat $(CELLS:%=build/place/%.status) > build/place/status.txt
	$(PYTHON) -m wuvote.studies.area $(CELLS) --out build/doc/area.md

$(CELLS:%=cell-%): cell-%: $(VENV)/ready
	$(PYTHON) -m wuvote.generator.build $* --exact-misses

probes: $(PROBES:%=probe-%)
	cat $(PROBES:%=build/probes/place/%.status) > build/probes/place/status.txt
	signoff run signoff/probes.toml --only drc,lvs

$(PROBES:%=probe-%): probe-%: $(VENV)/ready
	$(PYTHON) -m wuvote.generator.build $* --sources tests/cases/generator --out build/probes --exact-misses

extract: $(MODEL_CELLS:%=extract-%) $(KIT_CELLS:%=extract-%)

$(MODEL_CELLS:%=extract-%) $(KIT_CELLS:%=extract-%): extract-%: $(VENV)/ready
	signoff extract signoff/wuvote.toml $* -j 1 --out build/signoff/extract/$*

# rejected pulse widths of the filters and their kit compositions, for the datasheets and the comparison
filterwidths: $(VENV)/ready
	$(PYTHON) -m wuvote.studies.filterwidth $(FILTER_CELLS)

views: $(MODEL_CELLS:%=characterise-%)
	$(PYTHON) -m wuvote.characteriser.liberty $(MODEL_CELLS)
	$(PYTHON) -m wuvote.characteriser.verilog $(MODEL_CELLS)
	$(PYTHON) -m wuvote.studies.datasheet $(MODEL_CELLS)

$(MODEL_CELLS:%=characterise-%): characterise-%: $(VENV)/ready
	$(PYTHON) -m wuvote.characteriser.characterise $*

studies: kitcheck comparison

kitcheck: $(VENV)/ready
	$(PYTHON) -m wuvote.studies.kitcheck

npperiod: $(VENV)/ready
	signoff sim signoff/wuvote.toml npperiod -j 1 --out build/signoff/wuvote.sim.npperiod

comparison: npperiod
	$(PYTHON) -m wuvote.studies.comparison $(MODEL_CELLS) --periods build/signoff/wuvote.sim.npperiod/spec/values.csv

test: $(VENV)/ready
	$(PYTHON) -m pytest -q -n $(JOBS) tests

template: $(VENV)/ready
	$(PYTHON) template/read_kit.py

$(VENV)/ready: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build/gds build/lef build/place build/route build/connect build/doc build/signoff build/probes \
		build/extracted build/characterise build/lib build/verilog build/filters
