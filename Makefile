# One Makefile; targets are named after the flow's steps. DESIGN is the block (a folder of
# cells/ with parts.txt, ports.txt, layout.tcl, benches.tsv, bench.tcl, rows.tcl); DESIGNS are
# the blocks the main job signs off, in order.
#   make all      the main job: every block of DESIGNS through the flow, hand analysis, unmet list
#   make block    one block (DESIGN=...) through layout, sign-off, extraction, simulation, check
#   make test     every test: the flow as gates, the planted faults, the cases
#   make analysis the hand analysis and its report analysis/REPORT.md
DESIGN ?= vga_slice
DESIGNS := vga_slice iq_generator dac8 dac_arrays
WORKERS ?= $(shell nproc)
TCL := tclsh
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all block fixtures spec gds drc lvs guardring mapcheck area pex sim-schematic sim-extracted \
        crosscheck check figures unmet faults mutants test setup ledger analysis crosscheck-analysis

all: spec
	for d in $(DESIGNS); do $(MAKE) block DESIGN=$$d || exit 1; done
	$(MAKE) analysis crosscheck-analysis
	$(MAKE) unmet
block: gds drc lvs guardring mapcheck area pex sim-schematic sim-extracted crosscheck check figures

# the brief's specification, copied by command; spec compares the project with it
fixtures:
	mkdir -p tests/fixtures/specification
	cp ../shared/specification/* tests/fixtures/specification/
spec:
	$(TCL) flow/spec_compare.tcl

gds:
	$(TCL) flow/gds.tcl $(DESIGN)
drc:
	$(TCL) flow/drc.tcl $(DESIGN)
lvs:
	$(TCL) flow/lvs.tcl $(DESIGN)
guardring:
	$(TCL) flow/guardring.tcl $(DESIGN)
# a tiled block's leaf placement against its printed map (cells/<design>/map.txt; none: nothing to do)
mapcheck:
	$(TCL) flow/mapcheck.tcl $(DESIGN)
area:
	$(TCL) flow/area.tcl $(DESIGN)
# kpex lives in its own venv (Python 3.12); pex.tcl looks for it on PATH
pex:
	PATH=$(CURDIR)/build/venv-kpex/bin:$$PATH $(TCL) flow/pex.tcl $(DESIGN)
sim-schematic:
	$(TCL) flow/sim.tcl $(DESIGN) schematic --workers $(WORKERS)
sim-extracted:
	$(TCL) flow/sim.tcl $(DESIGN) extracted --workers $(WORKERS)
crosscheck:
	build/venv-xcheck/bin/python crosscheck/xcheck.py $(DESIGN) schematic
	build/venv-xcheck/bin/python crosscheck/xcheck.py $(DESIGN) extracted
check:
	$(TCL) flow/check.tcl $(DESIGN)
# every figure the check reported, recomputed with numpy and scikit-rf
figures:
	build/venv-xcheck/bin/python crosscheck/figures.py $(DESIGN)
unmet:
	$(TCL) flow/unmet.tcl

# the hand analysis (analysis/*.tcl): writes analysis/REPORT.md; the floor plan reads
# the slice's measured box, so gds and area come first
analysis:
	$(MAKE) gds area DESIGN=vga_slice
	$(TCL) analysis/run.tcl --workers $(WORKERS)
# its figures recomputed with numpy and scikit-rf
crosscheck-analysis:
	build/venv-xcheck/bin/python crosscheck/analysis.py
faults:
	$(TCL) tests/faults/run.tcl --jobs $(WORKERS)
# the fixed list of mutants of the flow's own code, each killed by its named tests
mutants:
	$(TCL) tests/mutants/run.tcl --jobs $(WORKERS)
# add the rows this run's check met to the ledger (rows once met gate for good), every block
ledger:
	for d in $(DESIGNS); do $(TCL) flow/ledger.tcl $$d || exit 1; done

# Python venvs for the cross-check (numpy, scikit-rf) and for klayout-pex
setup:
	bash flow/setup.sh

test:
	$(TCL) tests/run.tcl
