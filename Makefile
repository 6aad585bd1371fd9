# One Makefile; targets are named after the flow's steps. DESIGN is the block.
#   make all      the main job: layout, sign-off, extraction, simulation, check, hand analysis
#   make test     every test: the flow as gates, the planted faults, the cases
#   make analysis the hand analysis and its report analysis/REPORT.md
DESIGN ?= vga_slice
WORKERS ?= $(shell nproc)
TCL := tclsh
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all fixtures spec gds drc lvs guardring area pex sim-schematic sim-extracted \
        crosscheck check figures unmet faults test setup ledger analysis crosscheck-analysis

all: spec gds drc lvs guardring area pex sim-schematic sim-extracted crosscheck check figures analysis crosscheck-analysis unmet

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
analysis: gds area
	$(TCL) analysis/run.tcl --workers $(WORKERS)
# its figures recomputed with numpy and scikit-rf
crosscheck-analysis:
	build/venv-xcheck/bin/python crosscheck/analysis.py
faults:
	$(TCL) tests/faults/run.tcl --jobs $(WORKERS)
# add the rows this run's check met to the ledger (rows once met gate for good)
ledger:
	$(TCL) flow/ledger.tcl $(DESIGN)

# Python venvs for the cross-check (numpy, scikit-rf) and for klayout-pex
setup:
	bash flow/setup.sh

test:
	$(TCL) tests/run.tcl
