# PIPSA build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/pipsa.toml
CORNER ?= tt

.PHONY: all install tables test sim model plots layout pictures signoff crossings lock clean

all: test

install: build/.installed

build/.installed: requirements.txt pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) -m pip install --quiet --no-deps -e .
	touch $@

tables: install
	$(PYTHON) -m pipsa.gmid --out build/tables

test: install
	$(PYTHON) -m pytest -q tests

# the main job: the whole modulator at -4 dBFS on transistors, with its spectrum
sim: install
	signoff sim $(CONFIG) tran --corner $(CORNER)
	$(PYTHON) -m pipsa.plots spectrum build/signoff/pipsa.sim.tran/spec/tran/$(CORNER)/bits.npy doc/spectrum_tran.png

# the model at tt, 200 MHz, from the parameters that a model bench run left (a second of Verilator after its build)
MODEL_PARAMETERS ?= model/parameters/tt_200mhz.json
model: install
	$(PYTHON) -m pipsa.model --parameters $(MODEL_PARAMETERS)

# the datasheet's plots from a sign-off run folder
RUN ?= build/signoff/pipsa
plots: install
	$(PYTHON) -m pipsa.plots datasheet $(RUN) doc

# the drawn core cells, each its own top cell, and their pictures
LAYOUT_CELLS := pipsa_comparator pipsa_retime pipsa_dac_unit

layout:
	$(PYTHON) layout/pipsa_core.py --out build/gds

pictures: layout
	for cell in $(LAYOUT_CELLS); do \
		klayout -zz -r layout/render.py -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; \
	done

signoff: install layout
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the operating range, outside CI; JOBS cores
JOBS ?= 4
crossings: install
	signoff run crossings/pipsa_crossings.toml -j $(JOBS) --only spec -v | tee build/crossings.log

lock:
	signoff lock

clean:
	rm -rf build
