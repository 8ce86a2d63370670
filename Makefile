# unro12t: the flow, source to views. `make` builds the library; `make test` runs the tests.
PYTHON ?= python3.11
VENV   := .venv
PY     := $(VENV)/bin/python
CELLS  ?=

.PHONY: all help setup cells placers check lib verilog docs views block mutations test unmet release clean

all: cells check views block  ## build every cell, sign it off, characterise it, write its views, prove it in blocks

help:  ## list the targets
	@grep -E '^[a-z]+:.*##' $(MAKEFILE_LIST) | sed 's/:.*##/\t/'

setup: $(VENV)/.done  ## create .venv with the pinned packages of pyproject.toml

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

cells: setup  ## CDL -> GDS (build/gds), .mag (build/mag), LEF (views/lef)
	$(PY) -m unro cells $(CELLS)

placers: setup  ## stand-in and lclayout on every cell, each signed off -> reports/placer.md, placer.toml (what cells chooses by)
	$(PY) -m unro placers

check: setup  ## Magic/KLayout DRC between taps and in arrays, LVS, invariants -> reports/cells.md
	$(PY) -m unro check $(CELLS)

lib: cells  ## ngspice on the extracted netlists, 132 runs a corner side by side (README) -> views/lib, reports/char.md
	$(PY) -m unro lib

verilog: lib  ## behavioural models with specify delays from the tt Liberty -> views/verilog
	$(PY) -m unro verilog

docs: lib  ## datasheets, kit comparison, flare report, vernier/codes, both model sets -> views/doc, reports/
	$(PY) -m unro docs

views: lib verilog docs  ## every committed view: LEF (cells), Liberty, Verilog, datasheets

block: views  ## ORFS platform; DCO/TDC block (plain, flared) and an RTL counter routed, merged GDS signed off -> reports/block.md
	$(PY) -m unro block

mutations: cells  ## damaged copies of the built cells, views and netlists; each must be caught -> reports/mutations.md
	$(PY) -m unro mutations

test: setup  ## the test suite (rebuilds every cell from source under build/test)
	$(PY) -m pytest -q

unmet: setup  ## print the figures not yet met (reports/unmet.md)
	@$(PY) -m unro unmet

VERSION = $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
release: setup  ## tag v$(VERSION); refuses while reports/unmet.md holds a row
	$(PY) -m unro unmet --release
	git tag -a v$(VERSION) -m "unro12t $(VERSION)"

clean:  ## remove build outputs (never views/ or reports/)
	rm -rf build
