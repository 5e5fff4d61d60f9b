# overtime-ccs: the two set-up commands of the README.
#   make            characterise the sample set at every corner built so far (build/lib/sample/)
#   make test       unit tests beside the sample build, then the project's own checks (.ci/run calls it)
#   make samples    copy xnor2_1 at tt_125C_1v80 and at one aged corner from the sample build into samples/
PY ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
SET ?= sample
JOBS ?=

SAMPLE_CELL := sky130_fd_sc_hd__xnor2_1
SAMPLE_CORNERS := tt_125C_1v80 tt_125C_1v80_10y_logtime_source

.PHONY: all venv characterise test checks samples clean
all: characterise

# No byte-compiling at install time and no isolated build environment. Compiling every installed module took half
# a minute (most of it sympy, which liberty-parser brings); Python compiles the modules it imports on first use.
$(BIN)/overtime: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --no-compile setuptools wheel
	$(BIN)/python -m pip install --quiet --no-compile --no-build-isolation -e ".[test]"
	touch $@

venv: $(BIN)/overtime

characterise: venv
	$(BIN)/overtime characterise --set $(SET) $(if $(JOBS),-j $(JOBS))

checks: characterise
	$(BIN)/overtime check all --set $(SET)

# The unit tests run on one core, so they run beside the sample build; their output follows the build's.
test: venv
	@mkdir -p build
	$(BIN)/python -m pytest -q tests > build/pytest.txt 2>&1 & tests=$$!; \
	$(MAKE) checks; checks=$$?; \
	wait $$tests; status=$$?; cat build/pytest.txt; \
	[ $$status -eq 0 ] && [ $$checks -eq 0 ]

# The committed samples: signoff's [[rebuilt]] entries compare them with the build.
samples: characterise
	for c in $(SAMPLE_CORNERS); do \
	  mkdir -p samples/$$c; \
	  { echo "/* Copied from build/lib/$(SET)/$$c/$(SAMPLE_CELL).lib by make samples (Makefile); the line below names the build */"; \
	    cat build/lib/$(SET)/$$c/$(SAMPLE_CELL).lib; } > samples/$$c/$(SAMPLE_CELL).lib; \
	done

clean:
	rm -rf build
