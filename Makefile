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

test: venv
	JOBS=$(J) $(PY) -m pytest -q tests

clean:
	rm -rf build
