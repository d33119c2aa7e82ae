# pulse-rack: `make` builds the whole library and publishes views/ and reports/;
# `make test` rebuilds everything into build/ and runs the tests (CI runs exactly this).
SHELL := /bin/bash
PY    := .venv/bin/python
J     ?= $(shell nproc)

.PHONY: all deps venv build test clean
all: build

deps:
	@bash scripts/setup.sh

venv: deps

build: venv
	$(PY) -m pulse_rack.build -j $(J) --publish
	$(PY) -m pulse_rack.liberty -j $(J)
	$(PY) -m pulse_rack.liberty report -j $(J)
	$(PY) -m pulse_rack.openroad -j $(J) --publish

test: venv
	JOBS=$(J) $(PY) -m pytest -q tests

clean:
	rm -rf build
