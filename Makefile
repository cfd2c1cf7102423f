# ivory-span: characterisation, merge and sign-off

# A recipe with a pipe must fail when any command of it fails, not only the last.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SPEC := spec/ivory.toml
WORKERS ?= $(shell nproc)
export IVORY_CACHE ?= $(CURDIR)/build/cache
export IVORY_RUNS ?= $(CURDIR)/build/runs
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

# Kits and corners of the spec that signoff/pending does not leave out, one "KIT CORNER" a line
BUILT = $(PY) -m ivory_span built --spec $(SPEC)

# Run a command for every built kit and corner, as $$kit and $$corner, and stop at the first failure.
# Its input is /dev/null, so that it cannot read the list it is given.
for_each_corner = $(BUILT) | while read -r kit corner; do $(1) </dev/null || exit 1; done

# CI sample: the inverter and the NAND at each built corner, the kit's xor at its nominal corner
SAMPLE_sky130hd := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nand2_1
SAMPLE_ihp-sg13g2 := sg13g2_inv_1,sg13g2_nand2_1
XOR_sky130hd := tt_025C_1v80 sky130_fd_sc_hd__xor2_1
XOR_ihp-sg13g2 := typ_1p20V_25C sg13g2_xnor2_1
sample_cells = $(SAMPLE_$(KIT))$(if $(filter $(CORNER),$(firstword $(XOR_$(KIT)))),$(comma)$(lastword $(XOR_$(KIT))))
comma := ,

.PHONY: setup lib sample sample-corner rebuilt merge reports datasheet reduce-report nets verilog views unit signoff pending check clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# full characterisation into the committed fragments
lib: setup
	$(call for_each_corner,$(PY) -m ivory_span char --spec $(SPEC) --kit $$kit --corner $$corner \
	  --out lib --workers $(WORKERS))
	$(MAKE) merge FRESH=lib

# CI sample, afresh into build/lib
sample: setup
	rm -rf build/lib
	$(call for_each_corner,$(MAKE) --no-print-directory sample-corner KIT=$$kit CORNER=$$corner)

sample-corner:
	$(if $(SAMPLE_$(KIT)),,$(error no CI sample for kit $(KIT)))
	$(PY) -m ivory_span char --spec $(SPEC) --kit $(KIT) --corner $(CORNER) --cells $(sample_cells) \
	  --out build/lib --workers $(WORKERS)

# every fragment of the CI sample, and the limits record of a reduced-supply corner, must equal its
# committed one byte for byte
rebuilt:
	count=0; for built in build/lib/*/*/cells/*.lib; do \
	  cmp "$$built" "lib/$${built#build/lib/}"; \
	  count=$$((count + 1)); \
	done; \
	records=0; for built in build/lib/*/*/limits.json; do \
	  [ -e "$$built" ] || continue; \
	  cmp "$$built" "lib/$${built#build/lib/}"; \
	  records=$$((records + 1)); \
	done; \
	echo "$$count rebuilt fragments and $$records limits records equal the committed ones"

# one library a kit and corner, from the fresh fragments where there are any
FRESH ?= build/lib
merge: setup
	$(call for_each_corner,$(PY) -m ivory_span merge --kit $$kit --corner $$corner --cells-file cells/$$kit.txt \
	  --fresh $(FRESH)/$$kit/$$corner/cells --committed lib/$$kit/$$corner/cells \
	  --out build/lib/$$kit/$$corner/ivory_$${kit}_$$corner.lib)

# reports/KIT/CORNER.md from the committed fragments and a signoff run on their libraries, which
# needs the CI sample rebuilt for its rebuilt check
reports: sample
	$(MAKE) rebuilt
	$(MAKE) merge
	$(MAKE) signoff
	$(call for_each_corner,$(PY) -m ivory_span report --kit $$kit --corner $$corner --fragments lib \
	  --signoff-report build/signoff/$$kit/report.json --out reports)

# one page of plots a cell and corner from the committed fragments, their summaries and signoff's
# output in build/signoff, which make reports writes
datasheet: setup
	$(call for_each_corner,$(PY) -m ivory_span datasheet --spec $(SPEC) --kit $$kit --corner $$corner \
	  --fragments lib --signoff build/signoff --out build/datasheet)

# reports/reduce.md, the float reduction path timed on 32x32 and 64x64 meshes on one thread
reduce-report: setup
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PY) tests/cases/nets/write_reduce_report.py --out reports/reduce.md

# reports/nets.md: each net class's order, chosen on its training sinks and slews, and its held-out
# errors against ngspice on the full nets, with the tree class again at the requested order 15
NETS_OUT ?= reports/nets.md
nets: setup
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PY) -m ivory_span nets --requested tree=15 --speed mesh_32x32_1 \
	  --workers $(WORKERS) --out $(NETS_OUT)

# Verilog cell models with specify blocks, one folder a kit and corner, from the merged libraries
VERILOG_OUT ?= verilog
library = build/lib/$$kit/$$corner/ivory_$${kit}_$$corner.lib
verilog: setup
	$(call for_each_corner,rm -rf $(VERILOG_OUT)/$$kit/$$corner && $(PY) -m ivory_span verilog --kit $$kit \
	  --corner $$corner --library $(library) --out $(VERILOG_OUT)/$$kit/$$corner)

# The small design at every built corner: the Yosys map, the SDFs at each primary-input transition,
# the OpenSTA reads and the Icarus run, with the cell models compared with the committed ones
views: setup
	$(call for_each_corner,OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PY) -m ivory_span views --spec $(SPEC) \
	  --kit $$kit --corner $$corner --library $(library) --out build/views/$$kit/$$corner \
	  && diff -r verilog/$$kit/$$corner build/views/$$kit/$$corner/verilog)

unit: setup
	$(VENV)/bin/pytest -q tests

signoff: setup
	mkdir -p build
	configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	status=0; for config in $$configs; do \
	  kit=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$kit.log || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the test command: every step timed into build/steps.txt
check:
	rm -f build/steps.txt
	tools/step install $(MAKE) setup
	tools/step unit $(MAKE) unit
	tools/step nets $(MAKE) nets NETS_OUT=build/nets.md
	tools/step sample $(MAKE) sample
	tools/step rebuilt $(MAKE) rebuilt
	tools/step merge $(MAKE) merge
	tools/step views $(MAKE) views
	tools/step signoff $(MAKE) signoff
	$(MAKE) pending
	$(PY) -m ivory_span gates --pending signoff/pending --fragments lib --fragments build/lib
	@echo "step times (s):"; cat build/steps.txt

clean:
	rm -rf build/lib build/runs build/signoff
