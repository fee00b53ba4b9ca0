# Two entry points for a fresh machine (see README):
#   make        - installs the venv, runs the hand analysis, every block's long-form datasheet and
#                 every block's layout sign-off
#   make test   - installs the venv and runs the whole test suite (what CI runs)
# `make help` lists every target and block.
SHELL := /bin/bash
PYTHON_BOOT ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
export CPELAB_JOBS ?= $(JOBS)

# every folder blocks/<name>/ with a block.py is a block; those with a layout cell are signed off
BLOCKS := $(sort $(patsubst blocks/%/block.py,%,$(wildcard blocks/*/block.py)))
LAYOUT_BLOCKS := $(sort $(filter $(BLOCKS),$(patsubst blocks/%/layout/,%,$(wildcard blocks/*/layout/))))
LABS := $(sort $(patsubst labs/%/test_grader.py,%,$(wildcard labs/*/test_grader.py)))

.PHONY: all help venv analysis test lab clean $(BLOCKS) \
        $(addsuffix -short,$(BLOCKS)) $(addsuffix -signoff,$(LAYOUT_BLOCKS)) \
        $(addsuffix -layout,$(LAYOUT_BLOCKS)) $(addsuffix -drc,$(LAYOUT_BLOCKS)) \
        $(addsuffix -lvs,$(LAYOUT_BLOCKS)) $(addsuffix -pex,$(LAYOUT_BLOCKS)) \
        $(addsuffix -connect,$(LAYOUT_BLOCKS)) \
        $(addsuffix -pex-rc,$(LAYOUT_BLOCKS)) $(addprefix lab,$(LABS))

all: analysis $(BLOCKS) $(addsuffix -signoff,$(LAYOUT_BLOCKS))
	@echo "main job done: see blocks/*/datasheet.md and build/*/layout/signoff.txt"

help:
	@echo "blocks: $(BLOCKS)   (with a layout: $(LAYOUT_BLOCKS));   labs: $(LABS)"
	@echo "  make                 analysis + every block's long datasheet + every layout sign-off"
	@echo "  make test            the whole test suite (CI: .ci/run)"
	@echo "  make analysis        hand analysis (blocks/element/analysis.md, sizing.md)"
	@echo "  make <block>         long-form datasheet: blocks/<block>/datasheet.md + plots/"
	@echo "  make <block>-short   short-form datasheet (CI form): build/<block>/datasheet/"
	@echo "  make <block>-layout  build the layout into build/<block>/layout/"
	@echo "  make <block>-drc / -lvs / -connect / -pex / -pex-rc   one sign-off step on that layout"
	@echo "  make <block>-signoff DRC (Magic + KLayout per deck), LVS, structure, connectivity, C-only PEX: build/<block>/layout/signoff.txt"
	@echo "  make lab NN=01 [SUBMISSION=reference|stub|folder]   grade a lab submission (also make lab01 ...)"
	@echo "  make clean           remove build/"
	@echo "  variables: JOBS=n (parallel simulator runs, default nproc), PDK_ROOT (default /opt/pdk)"

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	@test -n "$(PYTHON_BOOT)" || { echo "error: no python3.11/python3 on PATH"; exit 1; }
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	@touch $@

analysis: venv
	$(PY) -m cpelab.blocks element analysis

# --- every block ---------------------------------------------------------------------------
$(BLOCKS): %: venv
	$(PY) -m cpelab.blocks $* datasheet --long

$(addsuffix -short,$(BLOCKS)): %-short: venv
	$(PY) -m cpelab.blocks $* datasheet

# --- every block with a layout (cpelab.signoff) ----------------------------------------------
$(addsuffix -layout,$(LAYOUT_BLOCKS)): %-layout: venv
	$(PY) -m cpelab.signoff $* build

$(addsuffix -drc,$(LAYOUT_BLOCKS)): %-drc: %-layout
	$(PY) -m cpelab.signoff $* drc

$(addsuffix -lvs,$(LAYOUT_BLOCKS)): %-lvs: %-layout
	$(PY) -m cpelab.signoff $* lvs

$(addsuffix -connect,$(LAYOUT_BLOCKS)): %-connect: %-layout
	$(PY) -m cpelab.signoff $* connect

$(addsuffix -signoff,$(LAYOUT_BLOCKS)): %-signoff: venv
	$(PY) -m cpelab.signoff $* signoff --pex c

# post-layout benches on the extracted netlists (C-only; -pex-rc adds R+C)
$(addsuffix -pex,$(LAYOUT_BLOCKS)): %-pex: venv
	$(PY) -m cpelab.blocks $* pex

$(addsuffix -pex-rc,$(LAYOUT_BLOCKS)): %-pex-rc: venv
	$(PY) -m cpelab.blocks $* pex --rc

# --- labs ------------------------------------------------------------------------------------
lab: venv
	@test -n "$(NN)" || { echo "usage: make lab NN=01 [SUBMISSION=reference|stub|folder]"; exit 2; }
	$(PY) -m pytest labs/$(NN) -q $(if $(SUBMISSION),--submission $(SUBMISSION))

$(addprefix lab,$(LABS)): lab%: venv
	$(MAKE) --no-print-directory lab NN=$*

test: venv
	$(PY) -m pytest -q -rfE --durations=15 $(PYTEST_ARGS)

clean:
	rm -rf build

# per-block extras (targets that only one block has)
-include mk/*.mk
