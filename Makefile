# unro12t: the flow, source to views. `make` builds the library; `make test` runs the tests on it.
#
# Each stage leaves a stamp in build/stamp when it has run on every cell: make runs a stage again
# only when a source (the package, the registry and CDL, the technology and flow files, the placer
# record) is newer than its stamp, so `make test` after `make` tests what `make` built and builds
# nothing twice. A run of some cells (CELLS=...) always runs and leaves no stamp.
PYTHON ?= python3.11
VENV   := .venv
PY     := $(VENV)/bin/python
CELLS  ?=
STAMP  := build/stamp
SRC    := $(shell find unro cells tech flow -type f ! -path '*/__pycache__/*' ! -name '*.pyc') \
          pyproject.toml reports/placer.toml
# a stage run on some cells only is never up to date, and is not stamped
SOME   := $(if $(strip $(CELLS)),FORCE)
STAMPED = @mkdir -p $(STAMP); $(if $(strip $(CELLS)),rm -f $@,touch $@)

.PHONY: all help setup cells placers check lib verilog docs views block mutations test unmet release clean FORCE

all: cells check views block  ## build every cell, sign it off, characterise it, write its views, prove it in blocks

help:  ## list the targets
	@grep -E '^[a-z]+:.*##' $(MAKEFILE_LIST) | sed 's/:.*##/\t/'

setup: $(VENV)/.done  ## create .venv with the pinned packages of pyproject.toml

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

cells: $(STAMP)/cells  ## CDL -> GDS (build/gds), .mag (build/mag), LEF (views/lef)
$(STAMP)/cells: $(SRC) $(VENV)/.done $(SOME)
	$(PY) -m unro cells $(CELLS)
	$(STAMPED)

placers: setup  ## stand-in and lclayout on every cell, each signed off -> reports/placer.md, placer.toml (what cells chooses by)
	$(PY) -m unro placers

check: $(STAMP)/check  ## Magic/KLayout DRC between taps and in arrays, LVS, invariants -> reports/cells.md
$(STAMP)/check: $(STAMP)/cells $(SOME)
	$(PY) -m unro check $(CELLS)
	$(STAMPED)

lib: $(STAMP)/lib  ## ngspice on the extracted netlists, 144 runs a corner side by side (README) -> views/lib, reports/char.md
$(STAMP)/lib: $(STAMP)/cells
	$(PY) -m unro lib
	$(STAMPED)

verilog: $(STAMP)/verilog  ## behavioural models with specify delays from the tt Liberty -> views/verilog
$(STAMP)/verilog: $(STAMP)/lib
	$(PY) -m unro verilog
	$(STAMPED)

docs: $(STAMP)/docs  ## datasheets, kit comparison, flare report, vernier/codes, both model sets -> views/doc, reports/
$(STAMP)/docs: $(STAMP)/lib $(STAMP)/check $(SOME)
	$(PY) -m unro docs $(CELLS)
	$(STAMPED)

views: lib verilog docs  ## every committed view: LEF (cells), Liberty, Verilog, datasheets

block: $(STAMP)/block  ## ORFS platform; DCO/TDC block (plain, flared) and an RTL counter routed, merged GDS signed off -> reports/block.md
$(STAMP)/block: $(STAMP)/lib $(STAMP)/verilog $(STAMP)/docs
	$(PY) -m unro block
	$(STAMPED)

mutations: cells  ## damaged copies of the built cells, views and netlists; each must be caught -> reports/mutations.md
	$(PY) -m unro mutations

test: all  ## the test suite (pytest) on what `make` built (builds it first where it is not up to date)
	$(PY) -m pytest -q

unmet: setup  ## print the figures not yet met (reports/unmet.md)
	@$(PY) -m unro unmet

VERSION = $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
release: setup  ## tag v$(VERSION); refuses while reports/unmet.md holds a row
	$(PY) -m unro unmet --release
	git tag -a v$(VERSION) -m "unro12t $(VERSION)"

clean:  ## remove build outputs (never views/ or reports/)
	rm -rf build
