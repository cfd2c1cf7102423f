# ivory-span: characterisation, merge and sign-off

# A recipe with a pipe must fail when any command of it fails, not only the last.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SPEC := spec/ivory.toml
WORKERS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export IVORY_CACHE ?= $(CURDIR)/build/cache
export IVORY_RUNS ?= $(CURDIR)/build/runs

# Corners built so far; the other corners of the spec stand in signoff/pending.
CORNERS_sky130hd := tt_025C_1v80
CORNERS_ihp-sg13g2 := typ_1p20V_25C
KITS := sky130hd ihp-sg13g2

# CI sample: the inverter and the NAND at each built corner, the kit's xor at its nominal corner
SAMPLE_sky130hd := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nand2_1,sky130_fd_sc_hd__xor2_1
SAMPLE_ihp-sg13g2 := sg13g2_inv_1,sg13g2_nand2_1,sg13g2_xnor2_1

.PHONY: setup lib sample merge unit signoff pending check clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# full characterisation into the committed fragments
lib: setup
	$(foreach kit,$(KITS),$(foreach corner,$(CORNERS_$(kit)),\
	  $(PY) -m ivory_span char --spec $(SPEC) --kit $(kit) --corner $(corner) --out lib --workers $(WORKERS) &&)) true
	$(MAKE) merge FRESH=lib

# CI sample, afresh into build/lib
sample: setup
	$(foreach kit,$(KITS),$(foreach corner,$(CORNERS_$(kit)),\
	  $(PY) -m ivory_span char --spec $(SPEC) --kit $(kit) --corner $(corner) --cells $(SAMPLE_$(kit)) --out build/lib --workers $(WORKERS) &&)) true

# one library a kit and corner, from the fresh fragments where there are any
FRESH ?= build/lib
merge: setup
	$(foreach kit,$(KITS),$(foreach corner,$(CORNERS_$(kit)),\
	  $(PY) -m ivory_span merge --kit $(kit) --corner $(corner) --cells-file cells/$(kit).txt \
	    --fresh $(FRESH)/$(kit)/$(corner)/cells --committed lib/$(kit)/$(corner)/cells \
	    --out build/lib/$(kit)/$(corner)/ivory_$(kit)_$(corner).lib &&)) true

unit: setup
	$(VENV)/bin/pytest -q tests

signoff: setup
	mkdir -p build
	status=0; for kit in $(KITS); do \
	  echo "signoff run signoff/$$kit.toml"; \
	  signoff run signoff/$$kit.toml | tee build/signoff-$$kit.log || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the test command: every step timed into build/steps.txt
check:
	rm -f build/steps.txt
	tools/step install $(MAKE) setup
	tools/step unit $(MAKE) unit
	tools/step sample $(MAKE) sample
	tools/step merge $(MAKE) merge
	tools/step signoff $(MAKE) signoff
	$(MAKE) pending
	$(PY) -m ivory_span gates --pending signoff/pending
	@echo "step times (s):"; cat build/steps.txt

clean:
	rm -rf build/lib build/runs build/signoff
