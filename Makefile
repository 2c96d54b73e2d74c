# Rovecrl: `make` builds every cell and every view into build/; `make check`
# also runs the tests. Neither writes outside build/: the committed views/,
# reports/ and UNMET.md change only through `make update`, which CI never runs.
# Everything the build needs is installed by the rules below (venvs).
SHELL := /bin/bash
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
export PYTHONHASHSEED := 0
# Every cell is a folder with a description; the blocks are block/*.v.
CELLS := $(patsubst cells/%/cell.toml,%,$(sort $(wildcard cells/*/cell.toml)))
BLOCKS := $(sort $(wildcard block/*.v))
VENV := build/venv
HDL21 := build/venv-hdl21
PY := $(VENV)/bin/python
HPY := $(HDL21)/bin/python

.PHONY: all check clean venvs snapshot cells views triggers blocks reports update bench-char $(addprefix cell-,$(CELLS))
all: snapshot venvs cells views triggers blocks reports

# What git sees before the build: the tests hold the tree to it afterwards
# (the build writes only into build/).
snapshot:
	@mkdir -p build && { git status --porcelain --untracked-files=all && git diff HEAD | sha1sum; } \
	  > build/tree-before.txt 2>&1 || echo "no git checkout" > build/tree-before.txt

# Project venv: the klayout/numpy of $PYTHON_EXE plus pytest.
$(VENV)/.done: requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# Hdl21 and the IHP bindings want old pydantic/protobuf: a venv of their own.
$(HDL21)/.done: requirements-hdl21.txt
	python3 -m venv $(HDL21)
	$(HPY) -m pip install -q -r requirements-hdl21.txt
	touch $@

venvs: $(VENV)/.done $(HDL21)/.done

# Each cell: schematic, layout, its sign-off (kit DRC, template, kit LVS,
# netgen), extraction. A cell that fails its sign-off stops the build here,
# naming the rule and place, before anything is built on it. The cells run
# side by side, one a core (each line names its cell).
# Each stage prints its time: CI's log tells where the minutes went.
JOBS ?= $(shell nproc)
cells: venvs
	@t=$$SECONDS; $(MAKE) --no-print-directory -j$(JOBS) $(addprefix cell-,$(CELLS)) || exit 1; \
	  echo "--- cells: $$((SECONDS - t)) s"

$(addprefix cell-,$(CELLS)): cell-%: venvs
	@echo "--- $*: schematic, layout, sign-off, extraction"
	@$(PY) -m rovecrl.cellflow $*

views: cells
	@t=$$SECONDS; $(PY) -m rovecrl.views && echo "--- views: $$((SECONDS - t)) s"

# The trigger generators' cell bench on their extraction (rovecrl.trigbench):
# every corner and sign-off frequency, 8 flip-flop loads, against the model.
triggers: views
	@t=$$SECONDS; $(PY) -m rovecrl.trigbench && echo "--- triggers: $$((SECONDS - t)) s"

blocks: triggers
	@t=$$SECONDS; $(PY) -m rovecrl.block $(BLOCKS) && echo "--- blocks: $$((SECONDS - t)) s"

reports: blocks
	@t=$$SECONDS; $(PY) -m rovecrl.reports && echo "--- reports: $$((SECONDS - t)) s"

# The one target that rewrites committed files: views/, reports/, UNMET.md.
update: all
	$(PY) -m rovecrl.update

PYTEST_FLAGS ?=
check: all
	$(PY) -m pytest -p no:cacheprovider -q $(PYTEST_FLAGS) tests

# The characterizer's benchmark: one cell (CELL=..., default the buffer) at
# every corner with the full tables, from scratch; prints the number of
# ngspice runs and the time (goal: <= 3 minutes on 2 cores).
BENCH_CELL ?= ecrl_buf
bench-char: cells
	$(PY) -m rovecrl.characterize $(BENCH_CELL) --force --bench

clean:
	rm -rf build
