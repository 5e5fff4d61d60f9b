# overtime-ccs: the two set-up commands of the README.
#   make            characterise the sample set at every corner built so far (build/lib/sample/)
#   make test       unit tests, then the sample build and the project's own checks (.ci/run calls it)
PY ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
SET ?= sample
JOBS ?=

.PHONY: all venv characterise test checks clean
all: characterise

$(BIN)/overtime: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

venv: $(BIN)/overtime

characterise: venv
	$(BIN)/overtime characterise --set $(SET) $(if $(JOBS),-j $(JOBS))

checks: characterise
	$(BIN)/overtime check all --set $(SET)

test: venv
	$(BIN)/python -m pytest -q tests
	$(MAKE) checks

clean:
	rm -rf build
