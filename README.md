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

## vga_slice figures

From `make all WORKERS=4` on commit 872875a, on this project's 8-core build
machine, 2026-12-17; a clean clone's `bash .ci/run` on commit 3cefed3, held to two
cores (taskset), gave the same rows to every printed digit (409 tests passed, 0
failed, 378 s). The full table is printed by `make check` and written to
build/vga_slice/results/check.tsv. Gating netlist: the extracted one (C only, see
below); worst item over typ/slow/fast and 17.8/19.0/20.2 GHz.

| row | limit | worst (extracted) | where |
|---|---|---|---|
| slice_sense, straight | in (-90, 90) deg | -35.5 deg | slow, 20.2 GHz |
| slice_sense, crossed | in (90, 270) deg | 144.2 deg | slow, 20.2 GHz |
| slice_polarity_phase | <= 2.0 deg | 0.28 deg | slow, 20.2 GHz |
| slice_polarity_gain | <= 0.2 dB | 0.0012 dB | fast, 20.2 GHz |
| slice_weight_range | >= 30 dB | 85.6 dB | slow, 20.2 GHz, crossed |
| slice_tail_constancy | <= 1 % | 0.16 % | slow |
| hbt_vce / hbt_vbe / hbt_vbc | <= 1.6 / 1.6 / 5.1 V | 1.10 / 0.92 / 0.80 V | slow, slow, fast |
| hbt_soa_warnings | == 0 | 0 | every corner |
| signoff_drc (main, extra, antenna; no density) | 0 | 0 | |
| signoff_lvs (positional wrapper) | match | match | |
| guard_ring | 0 unringed | 0 of 1 MOS group | |
| signoff_pex | >= 1 C, netlist matches | 113 C, 62.5 fF | |
| crosscheck (numpy/scikit-rf vs Tcl) | 0 disagreements | 0 of 558 | |

Measured and printed, no limit yet (the budget comes with the hand analysis):
supply current from vcc 2.69 to 2.81 mA (slow to fast; the bench feeds the
0.3 mA ibias reference itself); layout 24.10 x 32.80 um = 790 um2. Gain at the
highest weight, 19.0 GHz, extracted: 2.4 dB (slow), 3.6 dB (typ), 5.0 dB (fast).

Per-state S-parameters for system models: every run writes one Touchstone file
per netlist, corner, select and weight (100-ohm reference, 2-port:
differential in, differential out) as
build/vga_slice/sim/<netlist>/<corner>/<select>_<weight>/vga_slice_<netlist>_<corner>_<select>_<weight>.s2p.

Open limits of this block, written down rather than hidden:
- Extraction is capacitance only: klayout-pex's RC mode stops on the npn13G2
  layers ("can't model emwind_drw (33/0)"), and Magic extracts npn13g2 wrongly.
  The 85.6 dB weight range rests on capacitive feed-through alone between ideal
  baluns; resistance and substrate coupling will lower it.
- The phase moves with the weight: at 19.0 GHz, typ, extracted, straight goes
  from -28.3 deg at the highest weight to -27.5 deg at -1.3 dB and -36.5 deg at
  -9.4 dB. No row bounds this yet; the core's code table will have to absorb it.
- The control law is exponential in vctl: at typ the gain falls from -9.4 dB to
  -53.8 dB between vctl 1.833 and 1.942 V (19.0 GHz). The core will steer with
  current DACs instead.
- S22 is about -3 dB: the slice has no output match (the subtractor and buffer
  come later). S11 is about -0.15 dB: the bench drives the bases directly.
- The stack is tight on 2.5 V: at the highest weight (typ, schematic) the input
  HBTs sit at 0.50 V VCE with the base-collector junction 0.40 V forward, the
  steering HBTs at 0.55 V with 0.35 V forward; each input HBT carries 1.4 mA,
  below the 1.6 to 3.8 mA per Nx where the model's fT is within 95 % of its peak
  (../shared/notes/toolchain-facts.md).
- The out_p/out_n crossing at the axis is the one asymmetric piece of the layout
  (out_n bridges in Metal4); its share of the 0.28 deg polarity error is not
  separated.
- Density and fill rules are not run: the slice is a block, not a finished tile.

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
    spec/              table.tsv (brief rows + block rows), operating.tsv (supply,
                       frequencies, states, temperature, impedance), corners.tsv,
                       ledger.tsv (rows once met), built.tsv (evidence per inventory item)
    crosscheck/        numpy + scikit-rf recomputation from the Touchstone files
    tests/             run.tcl (harness), test_*.tcl, cases/, fixtures/, faults/

Generated views live in build/ (never committed).
