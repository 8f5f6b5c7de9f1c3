# Thrumline: every cell under cells/ from spec to signed-off, measured layout.
#   make                  kit check, then every cell, then the reports
#   make cell CELL=NAME   one cell into build/NAME/
#   make kitcheck         the kit check alone
#   make test             make, then the tests
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PY ?= python3
CELLS := $(notdir $(wildcard cells/*))
VENV := build/venv

.PHONY: all kit kitcheck cell test clean $(CELLS:%=cell-%)

all: kitcheck $(CELLS:%=cell-%)

kit:
	@flow/need_kit.sh

kitcheck: kit
	$(PY) flow/kitcheck.py --out build/kitcheck --report reports/kitcheck.md

cell: kit
	@test -n "$(CELL)" || { echo "make cell: name the cell, e.g. make cell CELL=thr_inv_x1" >&2; exit 2; }
	@test -d "cells/$(CELL)" || { echo "make cell: cells/$(CELL) does not exist" >&2; exit 2; }
	$(MAKE) --no-print-directory cell-$(CELL)

# Reference first (its figures set the loop's targets), then the loop, then sign-off of
# the chosen sizes, then the report.
$(CELLS:%=cell-%): cell-%: kit
	$(PY) flow/cellflow.py reference --cell $* --out build/$*/ref
	tclsh flow/loop.tcl $* reports/loop/$*.tsv build/$*/loop build/$*/ref/bench/mos_tt/bench.json
	$(PY) flow/cellflow.py signoff --cell $* --sizes-from build/$*/loop/loop.json --out build/$*
	$(PY) flow/report.py --cell $* --build build/$* --out reports/$*.md

$(VENV)/.done: requirements-test.txt
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements-test.txt
	touch $@

test: all $(VENV)/.done
	$(VENV)/bin/python -m pytest -q -rxXs tests

clean:
	rm -rf build
