# pulse-rack: `make` builds the whole library and publishes views/ and reports/;
# `make test` rebuilds everything into build/ and runs the tests (CI runs exactly this).
SHELL := /bin/bash
PY    := .venv/bin/python
J     ?= $(shell nproc)

.PHONY: all deps venv build test clean datasheets bench-liberty
all: build

deps:
	@bash scripts/setup.sh

venv: deps

build: venv
	$(PY) -m pulse_rack.build -j $(J) --publish
	$(PY) -m pulse_rack.liberty -j $(J)
	$(PY) -m pulse_rack.liberty report -j $(J)
	$(PY) -m pulse_rack.datasheet -j $(J)
	$(PY) -m pulse_rack.openroad -j $(J) --publish
	$(PY) -m pulse_rack.xor --publish

# per-cell datasheets + summary + plot in reports/datasheets/ (needs the cells built)
datasheets: venv
	$(PY) -m pulse_rack.datasheet -j $(J)

# characterization time per cell and corner and for the library (needs the cells built)
bench-liberty: venv
	$(PY) -m pulse_rack.liberty bench -j $(J)

test: venv
	JOBS=$(J) $(PY) -m pytest -q tests

clean:
	rm -rf build
