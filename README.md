# nimble-quadrant

A compact transistor-level vector-sum phase shifter for K-band (17.8–20.2 GHz)
receive tiles of LEO-gateway phased arrays, on the open IHP SG13G2 kit. The
architecture is the single Gilbert cell with an output subtractor and four
quadrant-switch pairs of "A 17.8–20.2 GHz Compact Vector-Sum Phase Shifter in
130 nm SiGe BiCMOS Technology for LEO Gateways Receivers" (sections 2 and 3).

## Fresh machine: two commands

    make setup all      # the main job on the default design, vga_slice
    make setup test     # every test; closes with "N passed, M failed"

`make setup` makes the two Python venvs in build/ (numpy and scikit-rf for the
cross-check; klayout-pex on the image's Python 3.12). `make all` builds the layout,
runs DRC, LVS, the guard-ring check, extraction, the simulations at every corner on
the schematic and the extracted netlist, the numpy/scikit-rf cross-checks, and
prints the specification table and the unmet list. `make test` runs the same steps
as gates, then the test cases of every step and the planted faults. CI runs
`bash .ci/run`, which installs the Debian packages it uses, checks that the image's
tools (ngspice, klayout, magic, netgen) and the kit are there, runs
`make setup test` with an empty HOME and prints the unmet list.

## Status

Not releasable: the core does not exist yet. The one list of what is not yet met
or built is printed at the end of every CI run and by `make unmet`
(`flow/unmet.tcl`); it holds every item of the brief's inventory that is not built
and every block row missed. Rows once met are in `spec/ledger.tsv` and fail CI
when missed.

The block built so far is `vga_slice`, the smallest form of the VGA quad: one
differential cascode VGA of npn13G2 HBTs on an NMOS-mirror tail, a current-steering
weight control at the cascode node (`vctl` against `vb2`; the dump path reaches
vcc through a diode-connected HBT so that the dump HBT stays inside its SOA), one quadrant-switch
pair per side on top (`sel_p` high: straight, non-inverting; `sel_n` high:
crossed), rppd loads to vcc. Its rows are the block rows of `spec/table.tsv`.

## Layout route

Leaf cells and placement are Tcl (`cells/*/layout.tcl`) that write a placement
list; one small KLayout Python writer (`flow/gds_writer.py`) renders it with the
kit's SG13_dev PCells for every primitive device. Magic is not used for layout:
its npn13g2 generator in this kit swaps the C and B labels, leaves the emitter
unconnected in extraction, loses Nx and writes nBuLay (so the kit's KLayout LVS
skips the device), and its rppd lacks pSD and EXTBlock, so the kit's LVS does not
extract it (../shared/notes/toolchain-facts.md).

## House

    cells/<cell>/      netlist (.spice), layout.tcl, bench settings, parts/ports lists
    flow/              one Tcl script per step: gds, drc, lvs, guardring, area, pex,
                       sim, check, unmet, ledger, spec_compare; lib/ shared Tcl
    spec/              table.tsv (brief rows + block rows), conditions, corners,
                       ledger.tsv (rows once met), built.tsv (evidence per inventory item)
    crosscheck/        numpy + scikit-rf recomputation from the Touchstone files
    tests/             run.tcl (harness), test_*.tcl, cases/, fixtures/, faults/

Generated views live in build/ (never committed).
