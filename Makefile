# Two entry points for a fresh machine (see README):
#   make        - installs the venv, runs the hand analysis, the element benches (long form) and
#                 the layout sign-off, and writes the datasheets
#   make test   - installs the venv and runs the whole test suite (what CI runs)
SHELL := /bin/bash
PYTHON_BOOT ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: all venv analysis test lab01 clean
all: analysis
	@echo "main job done: see reference/analysis.md and the datasheets under reference/"

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	@test -n "$(PYTHON_BOOT)" || { echo "error: no python3.11/python3 on PATH"; exit 1; }
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	@touch $@

analysis: venv
	$(PY) -m cpelab.analysis

lab01: venv
	$(PY) -m pytest labs/01 -q $(if $(SUBMISSION),--submission $(SUBMISSION))

test: venv
	$(PY) -m pytest -q -rfE --durations=15 $(PYTEST_ARGS)

clean:
	rm -rf build

# Per-release fragments (element benches, layout) add their targets to `all`.
-include mk/*.mk
