# nimble-quadrant

A compact transistor-level vector-sum phase shifter for K-band (17.8–20.2 GHz)
receive tiles of LEO-gateway phased arrays, on the open IHP SG13G2 kit. The
architecture is the single Gilbert cell with an output subtractor and four
quadrant-switch pairs of "A 17.8–20.2 GHz Compact Vector-Sum Phase Shifter in
130 nm SiGe BiCMOS Technology for LEO Gateways Receivers" (sections 2 and 3).

## Fresh machine: two commands

    make setup all      # the main job: every block (vga_slice, iq_generator, dac8, dac_arrays) and the hand analysis
    make setup test     # every test; closes with "N passed, M failed"

`make setup` makes the two Python venvs in build/ (numpy and scikit-rf for the
cross-check; klayout-pex on the image's Python 3.12). `make all` takes every block of
the Makefile's DESIGNS through `make block DESIGN=<block>`: it builds the layout,
runs DRC, LVS, the guard-ring check, extraction, the block's benches at every corner
(and Monte Carlo run) on the schematic and the extracted netlist, the numpy/scikit-rf
cross-checks, and prints the specification table; then the hand analysis and the
unmet list. `make test` runs the same steps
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

Four blocks are built and signed off: `vga_slice`, `iq_generator`, `dac8` and `dac_arrays`.

`vga_slice` is the smallest form of the VGA quad: one
differential cascode VGA of npn13G2 HBTs on an NMOS-mirror tail, a current-steering
weight control at the cascode node (`vctl` against `vb2`; the dump path reaches
vcc through a diode-connected HBT so that the dump HBT stays inside its SOA), one quadrant-switch
pair per side on top (`sel_p` high: straight, non-inverting; `sel_n` high:
crossed), rppd loads to vcc. Its rows are the block rows of `spec/table.tsv`.

`iq_generator` is the differential two-stage RC-CR polyphase I/Q generator the hand
analysis sized: 8 rppd and 8 cap_cmim in two `polyphase_section` leaves (one
hand-drawn placement list, two cells: the stages' capacitors differ), stacked by the
Tcl tiler (`flow/lib/tiler.tcl`) inside a p+ ring tied to `vee`; no dummy devices (the
analysis asks for none: each section's four branches are matched by equal wiring, with
grounded shield tracks at the bus edges and between the capacitor plates). Inputs `in_p`/`in_n`,
outputs `i_p`/`i_n`/`q_p`/`q_n`; Q lags I by 90 degrees (the sense the core's quadrant
map assumes: `iq_sense` holds phase(I) - phase(Q) in (0, 180) deg). It has no MOSFET,
so the guard-ring check has nothing to judge (the step says so) and the block has no
guard_ring row.

## Benches

Each simulated cell brings its own benches: ngspice decks with a `.control` section
(`cells/<cell>/bench_*.cir`) that a designer runs by hand from the cell's folder with the
kit's `.spiceinit` (the command is in each deck's head), the list of its benches
(`benches.tsv`: deck, netlists, corners, Monte Carlo runs and seed), the code that reads a
run's output files (`bench.tcl`) and the code of its block rows (`rows.tcl`). A deck has a
few marked places (`*@begin <name>` ... `*@end <name>`) that the one cell-agnostic runner
(`flow/sim.tcl`, `flow/lib/bench.tcl`) fills for each run: the corner's four `.lib` lines,
the DUT include (schematic or extracted), the DUT's own node and device names (`dut_hints`:
op guesses and probes, which differ between the netlists), the run's output name tag and a
Monte Carlo run's seed. One deck per corner (or Monte Carlo run), one thread and one folder
per run (`build/<block>/sim/<bench>/<netlist>/<run>/`); any failed run, missing or
unparsable output, NaN or time-out fails the step. `flow/check.tcl` judges any block's rows
by the relation and limit of `spec/table.tsv` and prints one table; the cross-check scripts
call the block's own numpy module (`crosscheck/cells/<block>.py`).

vga_slice's deck loops over both selects and seven weights in its `.control` section
(`alterparam` and `reset`, so each setting starts from its own op guesses, as a deck of its
own would). Moved to this form, vga_slice's check table came out equal to the one of the
per-setting decks before it in every line (compared file to file on this machine,
2026-12-17; of the 4368 raw measurements, two phases differ by 1e-6 deg in the last written
digit).

## Hand analysis: what it chose

`make analysis` runs `analysis/run.tcl`, one Tcl script a section (`analysis/<section>.tcl`, small
ngspice decks where a number needs the kit's models), and writes `analysis/REPORT.md`. Every CI run
regenerates the report and fails on any difference (`tests/test_analysis.tcl`), then recomputes its
metrics, searches and constellation with numpy and scikit-rf (`crosscheck/analysis.py`). The numbers below
are the committed report's (its header names the inputs' commit; regenerated by the clean-clone CI run of
this issue, held to two cores).

- I/Q generator: two RC-CR polyphase stages, 8 rppd w=6 um l=4.355 um (200 ohm at typ), 4 cap_cmim
  5.795 x 5.795 um (51.3 fF) then 4 of 4.805 x 4.805 um (35.4 fF): poles 15.5 then 22.5 GHz. Worst phase
  balance 0.98 deg and amplitude balance 0.005 dB over typ, slow, fast, the four RC-only corners and
  17.8 to 20.2 GHz (hand model; an ngspice .ac of the kit's devices agrees within 0.0001 deg / 0.0001 dB);
  one stage reaches 14.6 deg. Loss 4.95 to 5.68 dB from its pins.
- DAC and steering interface: attempt (i) of three, a complementary 8-bit current-steering DAC into a
  translinear replica-diode pair on the steering bases, at 5 uA LSB (1.285 mA a DAC at every code, two
  keep-alive units included); 4+4 segmented; unit sg13_lv_nmos W/L 1/2 um, sigma(I)/I 2.2 % (hand and a
  300-unit Monte Carlo), DNL 0.37 LSB at 3 sigma; npn13G2 cascodes on the DAC outputs (the outputs sit at
  1.59 to 1.79 V, above the MOS cards' 1.6 V VDB). At the specification's 35 uA LSB the least-drawing attempt
  puts the core at 54.3 mA against the 25 mA row: `dac_lsb_35uA` stays on the unmet list with that figure.
- Current: one slice with the interface 2.69 / 2.75 / 2.81 mA (slow / typ / fast, without the DAC); the core
  budget 23.0 / 23.2 / 23.5 mA, of which 5.0 mA (subtractor and buffer) and 0.5 mA (bias distribution) are
  allotments for blocks not designed yet.
- 2.5 V stack: no HBT or MOSFET terminal past its card's limit at codes 255 and 0, both selects, every
  corner (largest VCE 1.05 V, VBE 0.92 V, base-collector 0.41 V forward at slow; least MOS margin 0.84 V).
  The input common-mode window at slow is 1.209 to 1.338 V; the I/Q generator delivers 1.246 to 1.249 V.
- Area: a floor plan of the four DAC arrays in one strip above the signal row (I/Q generator, VGA quad,
  subtractor and buffer, bias): 347 x 247 um against 320 x 380 um.
- Code table on the slice's branch tables (a behavioural core: one slice's table for all four VGAs, vctl
  as the code axis, ideal subtractor; searched at typ, 19.0 GHz, used unchanged everywhere): worst RMS
  phase error 1.38 deg and gain error 0.14 dB over typ/slow/fast and the band with the polyphase I/Q,
  64 states in order in every case. An estimate, printed on the unmet list beside the core rows; not the
  core's figures.

Open points the analysis found: the slice's input impedance moves with its weight (I at full weight and Q
at the lowest moves the I/Q balance by up to 0.62 deg and 0.22 dB); the branch tables are the schematic
slice's (the extracted slice lags about 5 deg more); the DAC's nominal law is 0.53 LSB off its end-point
line (systematic); the input common mode sits 37 mV above the window's low end at slow; the DAC's reference,
its output cascodes' base and its 1.2 V switch levels are ideal sources in the analysis.

## vga_slice figures

From `make block DESIGN=vga_slice WORKERS=3` on commit e1ab4b8 (the bench in its new
form), on this project's 8-core build machine, 2026-12-17; every line of its check table
equals the one the per-setting decks gave in this build folder before the change (file
compare), and the worst figures below are those of `make all WORKERS=4` on commit 872875a. The
full table is printed by `make check` and written to build/vga_slice/results/check.tsv.
Gating netlist: the extracted one (C only, see below); worst item over typ/slow/fast and
17.8/19.0/20.2 GHz.

| row | limit | worst (extracted) | where |
|---|---|---|---|
| slice_sense, straight | in (-90, 90) deg | -35.5 deg | slow, 20.2 GHz |
| slice_sense, crossed | in (90, 270) deg | 144.2 deg | slow, 20.2 GHz |
| slice_polarity_phase | <= 2.0 deg | 0.28 deg | slow, 20.2 GHz |
| slice_polarity_gain | <= 0.2 dB | 0.0012 dB | fast, 20.2 GHz |
| slice_weight_range | >= 30 dB | 85.6 dB | slow, 20.2 GHz, crossed |
| slice_tail_constancy | <= 1 % | 0.16 % | slow |
| hbt_vce / hbt_vbe / hbt_vbc | <= 1.6 / 1.6 / 5.1 V | 1.10 / 0.92 / 0.80 V | slow, slow, fast |
| hbt_vbc_forward (base above collector) | <= 0.5 V | 0.463 V | slow, the dump HBT at the lowest weight |
| hbt_soa_warnings | == 0 | 0 | every corner |
| signoff_drc (main, extra, antenna; no density) | 0 | 0 | |
| signoff_lvs (positional wrapper) | match | match | |
| guard_ring | 0 unringed | 0 of 1 MOS group | |
| signoff_pex | >= 1 C, netlist matches | 113 C, 62.5 fF | |
| crosscheck (numpy/scikit-rf vs Tcl) | 0 disagreements | 0 of 558 | |

Measured and printed, no limit here (the core's budget is the hand analysis's):
supply current from vcc, least 2.678 mA (slow, crossed, highest weight) and greatest
2.807 mA (fast, crossed, lowest weight) over every setting and corner (the check's
`range supply_current` line; the bench feeds the 0.3 mA ibias reference itself; the
earlier 2.69 mA was the slow corner's largest value, not the least); layout
24.10 x 32.80 um = 790 um2. Gain at the
highest weight, 19.0 GHz, extracted: 2.4 dB (slow), 3.6 dB (typ), 5.0 dB (fast).

Per-state S-parameters for system models: every run writes one Touchstone file
per netlist, corner, select and weight (100-ohm reference, 2-port:
differential in, differential out) as
build/vga_slice/sim/sp/<netlist>/<corner>/vga_slice_<netlist>_<corner>_<select>_<weight>.s2p.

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
  steering HBTs at 0.55 V with 0.35 V forward; each input HBT carries 1.4 mA.
  At that VCE (about 0.5 V) the model's fT peaks near 1.9 mA per Nx at typ (about
  304 GHz; 1.7 mA and 247 GHz at slow) and falls off above about 2.3 mA
  (../shared/notes/toolchain-facts.md); the 1.6 to 3.8 mA window of 95 % of peak fT
  holds at VCE 1 V only and does not apply here. The input HBTs' fT at 1.4 mA and
  0.5 V is not simulated in this project yet.
- The out_p/out_n crossing at the axis is the one asymmetric piece of the layout
  (out_n bridges in Metal4); its share of the 0.28 deg polarity error is not
  separated.
- Density and fill rules are not run: the slice is a block, not a finished tile.

## iq_generator figures

From `make block DESIGN=iq_generator WORKERS=4` on commit 3dc17de, on this project's
8-core build machine, 2026-12-17 (the corner rows equal those of the run on e1ab4b8; the
Monte Carlo rows moved when the extracted devices got a fixed order, see below). Gating netlist: the extracted one (C only); worst item
over typ/slow/fast and 17.8/19.0/20.2 GHz; the Monte Carlo rows over 30 runs (seeds 101
to 130, the kit's rppd and cap_cmim mismatch sections, typ, 19.0 GHz). Bench:
cells/iq_generator/bench_ac.cir, a behavioural differential source with 50 ohm on each
side around the slices' input common mode, the outputs loaded by four vga_slice
instances (schematic) at their bench bias, full weight. Transfers si, sq = 2 v(I) / vd,
2 v(Q) / vd (the S21 into the loads, referred to the source's available wave).

| row | limit | worst (extracted) | where | schematic |
|---|---|---|---|---|
| iq_sense: phase(I) - phase(Q) | in (0, 180) deg | 88.83 deg (least; greatest 90.92) | slow, 20.2 GHz | 89.04 to 90.97 deg |
| iq_phase_balance | <= 3.0 deg | 1.17 deg | slow, 20.2 GHz | 0.97 deg (typ, 19.0 GHz) |
| iq_amplitude_balance | <= 0.5 dB | 0.0031 dB | typ, 20.2 GHz | 0.0048 dB (slow, 20.2 GHz) |
| mc_iq_phase_balance | <= 3.0 deg | 1.006 deg | run mc07 | mean 0.90, sd 0.058 deg |
| mc_iq_amplitude_balance | <= 0.5 dB | 0.014 dB | run mc26 | mean 0.006 dB |
| signoff_drc (main, extra, antenna; no density) | 0 | 0 | | |
| signoff_lvs (positional wrapper) | match | match | | |
| signoff_pex | >= 1 C, netlist matches | 57 C, 115.9 fF | | |
| crosscheck (numpy from raw node voltages vs Tcl) | 0 disagreements | 0 of 108 | | |

Printed, no limit (iq_loss feeds the mean-gain stretch row): 20 log |S21| from the
input to each output, extracted -5.43 to -6.35 dB (schematic -3.21 to -4.06 dB), I and
Q within 0.01 dB of each other; layout 35.38 x 31.79 um = 1125 um2.

Planted faults: an output-section capacitor doubled in the schematic (`ppf_cap_double`)
is caught by the iq rows (phase balance 7.7 deg at slow, 20.2 GHz, schematic); the same
doubling drawn in the layout, a net opened between the sections and i_p/q_p swapped in
the subcircuit line are caught by LVS. A first-section capacitor doubled
(`ppf_cap_double_first`, XC0 of stage 1) is not caught: the second section absorbs most
of it, every row still passes (worst phase balance 2.96 deg at fast, 20.2 GHz,
schematic), and only the loss moves (4.13 dB against 3.66 dB at typ, 19.0 GHz). It
stays in as a listed miss (tests/known_misses.tsv) and on the unmet list.

Fixed seeds, fixed draws: the kit's mismatch models draw per device instance in the order
the netlist lists them, and the extraction's own device order differed between runs (the
same seeds gave 1.010 or 1.014 deg at mc21). The extraction step now writes the kit devices
in the order of their schematic partners (from the netlist compare's pairing, compared
again after the reorder), so a seed gives the same draw to the same device. MOS fingers,
which the compare combines, are not paired and keep the extraction's order (no MOS here;
the DAC arrays will need it).

Open limits of this block:
- Extraction is capacitance only in the verdict. kpex's RC mode does run on this
  layout, which has no npn13G2 (`pex.tcl iq_generator --rc-probe` on commit ec03b15:
  exit 0, 781 R, 3145 C, 16 devices), but the flow neither compares nor simulates that
  netlist yet.
- The parasitics cost about 2.2 dB of loss (extracted against schematic): 8.1 fF on
  each output and 19.2 to 19.3 fF on each node between the stages (sums of the
  extracted capacitors of the run on 3dc17de). Sharing stage 1's output bus
  with stage 2's input bus would take off some 4 fF a node and 12 % of the area; not
  done.
- The loads are the schematic slice at one weight and select; the slice's input
  impedance moves with its weight (the hand analysis: up to 0.62 deg and 0.22 dB of I/Q
  balance with unequal weights on I and Q), which this bench does not sweep.
- The TopMetal1 top plates cannot be shielded (width and space rules): quadrature
  neighbours between the stages couple 0.47 to 0.64 fF (the same extraction).

## dac8 and dac_arrays

`dac8` is one 8-bit current-steering DAC array as the hand analysis sized it: 5 uA LSB, 4+4
segmented (15 unary segments of 16 units for b7..b4, binary groups of 8, 4, 2, 1 units for b3..b0),
one keep-alive unit on each output (iout = (code + 1) LSB, iout_b = (256 - code) LSB, their sum
constant), a 16-unit diode-connected replica fed by the reference input `iref` (80 uA). The unit
cell (`cells/dac_unit`, drawn by hand) is an sg13_lv_nmos current source W/L 1/2 um and its
differential switch pair (0.5/0.13 um); a row decoder leaf (`cells/dac_rowdec`, two AOI21 and
inverter slots on a 1.2 V logic supply `vdig`) at the left of every row decodes the segments
(segment k on when R(kh+1) + R(kh).C(kl), with predecoded lines R1, R3, C1, C3 made in the two
rows without switched units). The outputs leave through two npn13G2 cascodes (base `vcb` 1.75 V):
the steering interface holds the outputs at 1.59 to 1.79 V, above the lv MOS cards' 1.6 V.

The map (`cells/dac8/map.txt`: the one source of the placement; the tiler places from it,
`cells/dac8/netlist.tcl` writes the schematic from it, `flow/mapcheck.tcl` checks the signed-off
layout's units against it). Rows top first; `01`..`15` segments, `b3`..`b0` binary groups, `ka kb`
keep-alive, `rr` replica, `--` dummy:

    -- rr rr rr rr rr rr rr rr rr rr rr rr rr rr rr rr --
    -- 02 15 15 02 02 15 15 02 02 15 15 02 02 15 15 02 --
    -- 04 13 13 04 04 13 13 04 04 13 13 04 04 13 13 04 --
    -- 06 11 11 06 06 11 11 06 06 11 11 06 06 11 11 06 --
    -- 08 09 09 08 08 09 09 08 08 09 09 08 08 09 09 08 --
    -- 07 10 10 07 07 10 10 07 07 10 10 07 07 10 10 07 --
    -- 05 12 12 05 05 12 12 05 05 12 12 05 05 12 12 05 --
    -- 03 14 14 03 03 14 14 03 03 14 14 03 03 14 14 03 --
    -- 01 -- -- 01 01 -- -- 01 01 -- -- 01 01 -- -- 01 --
    -- b3 b2 b3 ka b3 b2 b3 b1 b1 b3 b2 b3 kb b3 b2 b3 --
    -- 01 -- -- 01 01 -- b0 01 01 -- -- 01 01 -- -- 01 --
    -- 03 14 14 03 03 14 14 03 03 14 14 03 03 14 14 03 --
    -- 05 12 12 05 05 12 12 05 05 12 12 05 05 12 12 05 --
    -- 07 10 10 07 07 10 10 07 07 10 10 07 07 10 10 07 --
    -- 08 09 09 08 08 09 09 08 08 09 09 08 08 09 09 08 --
    -- 06 11 11 06 06 11 11 06 06 11 11 06 06 11 11 06 --
    -- 04 13 13 04 04 13 13 04 04 13 13 04 04 13 13 04 --
    -- 02 15 15 02 02 15 15 02 02 15 15 02 02 15 15 02 --
    -- -- -- -- -- -- -- -- -- -- -- -- -- -- -- -- -- --

Every segment and b1..b3 has its centroid on the core's centre (point symmetry); b0, one unit, sits
one row and one and a half columns off it. A substrate tap column runs down the array's axis (the
units have no tap of their own: the kit's LU.b wants one within 20 um), the dummy ring and a
contacted p+ guard ring close it. Layout 69.47 x 97.35 um = 6763 um2.

Convergence: each operating point starts from zero and goes straight to gmin stepping (`noopiter`;
a plain Newton start never converged here). In one CI run the four arrays of dac_arrays met a
singular matrix at an output cascode's internal collector inside a gmin stepping that then
completed (the extraction had written the devices in another order, which changes the matrix
order); the simulation step now excuses a singular matrix only inside a dynamic gmin stepping
that reports its completion (flow/lib/ngspice.tcl; anywhere else it still fails the run).

How the transfer is simulated (cells/dac8/transfer.tcl): a DC sweep through the codes does not
converge (the kit's npn13G2 with self-heating falls into gmin stepping at every code) and an
operating point costs about 2.8 s, so each run solves exact operating points at the code classes
(0, 255, each single bit: also the SOA settings) and four check codes, and builds the other codes
from the units' own simulated currents (on at code 255 or 0, off at the other end) with the
output-side ratio interpolated between the anchors. The row `dac_recon_check` compares the built
transfer with the exact operating points it was not built from (limit 0.02 LSB); against 256
exact operating points at typ (schematic, a one-off run) the built transfer was within 0.008 LSB.

From the runs of 2026-12-17 on this machine (tree of commit 6291b69: `make` steps gds, drc, lvs,
guardring, mapcheck, pex, sim-schematic, sim-extracted, crosscheck, check, figures for
DESIGN=dac8). Gating netlist: the extracted one; worst item over typ, slow, fast and the 30 Monte
Carlo runs (seeds 201 to 230, the kit's MOS mismatch section, typ, extracted):

| row | limit | worst, corners | worst, Monte Carlo (mean, sd) |
|---|---|---|---|
| dac_monotonic: least step | > 0 LSB | 0.998 (slow) | 0.562 (mc25; 0.811, 0.092) |
| dac_dnl_block | <= 0.5 LSB | 0.0029 (slow) | 0.438 (mc25; 0.258, 0.071) |
| dac_inl (end-point line) | <= 1.0 LSB | 0.141 (slow) | 0.679 (mc02; 0.396, 0.123) |
| dac_complement: max - min of iout + iout_b | <= 0.5 LSB | 0.283 (slow) | 0.317 (mc16; 0.262, 0.030) |
| dac_full_scale: iout(255) against 1.28 mA | within -10, +10 % | +4.29 % (fast) | +3.28 % (mc28) |
| dac_recon_check | <= 0.02 LSB | 0.0107 (slow) | 0.0033 |
| dac_logic_check | 0 | 0 | 0 |
| mos_soa: least margin to 1.6 V | >= 0 V | 0.40 V (VGS of the decoder at vdig) | |
| hbt_vce / hbt_vbe / hbt_vbc | <= 1.6 / 1.6 / 5.1 V | 0.95 / 0.91 / 0.16 V (slow) | |
| hbt_vbc_forward | <= 0.5 V | 0.16 V (outputs at 1.59 V) | |
| signoff_drc, signoff_lvs, guard_ring, map_check | 0, match, 0, 0 | 0, match, 0, 0 of 342 units | |
| signoff_pex | >= 1 C, netlist matches | 5166 C, 1375 fF | |
| crosscheck (numpy from the raw op files) | 0 | 0 of 3264 | |

Printed, no limit: one array draws 1.379 to 1.422 mA from the supply side (outputs, reference,
cascode bases and logic). The schematic's corner figures equal the extracted ones to 12 digits: the
extraction adds capacitors only, which do nothing at DC (resistance is not extracted: issue 13).

Planted faults on dac8 (tests/faults): the via tying the iout line of rows 4 and 5 (half of
segments 7 to 10) to the output bus opened: LVS fails, and on the copy's extracted netlist the
specification check fails (`pex.tcl --keep-unmatched` hands the drawn netlist to simulation); one
b0 unit's current source widened in the layout: LVS; units of b3 and b2 trading places in row 9
(DRC and LVS clean): the placement check against the map; the guard ring deleted: the guard-ring
check; b0 and b1 swapped in the subcircuit line: LVS alone.

Every dac8 run's log holds, once, the kit HBT model's note "The temperature limiting function
received NaN" (the self-heating VBIC, during an operating point's gmin stepping); the operating
points it ends in are finite, their HBT voltages are the rows above, and hbt_soa_warnings counts
the model's SOA warnings, of which there are none.

`dac_arrays` is the strip of the four arrays (I+, I-, Q+, Q-) side by side, 1 um apart (each
array's output cascodes stand out over its guard ring to the right), sharing `iref` (320 uA into
the four replicas in parallel, so every array mirrors their average), `vcb`, `vdig` and `vee`;
each array its own bits `b0_<n>`..`b7_<n>` and outputs `iout_<n>`, `iout_b_<n>`. Layout 280.88 x
99.95 um = 28074 um2 (the hand analysis's floor plan gave the DAC strip 347 um). Its extracted
netlist is composed from dac8's own extraction (cells/dac_arrays/pex.tsv, `flow/pex.tcl`
compose): kpex on the flat strip ran more than 18 minutes of one core without finishing, and
the strip's own wiring between the arrays (the shared buses) is not extracted; the rows are DC
figures. Bench (cells/dac_arrays/bench_dc.cir): the four arrays at one code, the ten anchor codes
at 1.59 V, each array's transfer built as dac8's; the extracted netlist at typ, slow and fast,
the schematic at typ. From the runs of 2026-12-17 on this machine (the tree of
d636f1a, `make` steps pex, sim-schematic, sim-extracted, crosscheck, check, figures for
DESIGN=dac_arrays), worst array:

| row | limit | worst |
|---|---|---|
| dac_monotonic | > 0 LSB | 0.998 (slow) |
| dac_full_scale | within -10, +10 % | +4.29 % (fast) |
| dac_dnl (the brief's stretch row; gates nothing) | <= 0.5 LSB | 0.0029 (slow) |
| signoff_drc, signoff_lvs, guard_ring | 0, match, 0 | 0, match, 0 of 4 groups |
| signoff_pex | >= 1 C, netlist matches | 20664 C (four times dac8's), 5500 fF |
| crosscheck | 0 | 0 of 8512 |

Printed: the four arrays draw 5.51 to 5.69 mA together. The four arrays come out identical to the
last digit: one extraction for all four, no mismatch in these runs, and no resistance. So the
strip's rows check that each array is wired, decoded and fed its share of the reference; the
Monte Carlo part of the stretch row dac_dnl is dac8's 30 extracted runs (0.438 LSB at worst,
each run one array's draw; the strip has no Monte Carlo bench: thirty runs of the four arrays
would cost some 30 minutes of one core).

Open limits of dac8: resistance not extracted (the vee rails' and output lines' IR drop, a graded
error in a real array, is not in these figures); the reference current, the cascode base and the
logic levels are ideal bench sources; the extraction uses a 2 um halo (cells/dac8/pex.tsv says why:
DC rows only, cost).

## Layout route

Leaf cells and placement are Tcl (`cells/*/layout.tcl`) that write a placement
list; one small KLayout Python writer (`flow/gds_writer.py`) renders it with the
kit's SG13_dev PCells for every primitive device. Arrays of leaf cells go through the
one Tcl tiler, `flow/lib/tiler.tcl`: a placement list of (cell, position, orientation)
checked against each leaf's declared boundary (no overlap; abutment where asked), rows
and columns with mirroring and dummy positions; iq_generator uses it for its two
sections, dac8 for its 342 units and 19 row decoders (from its map) and dac_arrays for the four
arrays; the VGA quad will. Magic is not used for layout:
its npn13g2 generator in this kit swaps the C and B labels, leaves the emitter
unconnected in extraction, loses Nx and writes nBuLay (so the kit's KLayout LVS
skips the device), and its rppd lacks pSD and EXTBlock, so the kit's LVS does not
extract it (../shared/notes/toolchain-facts.md).

## Tests of the gates: planted faults and mutants

Two fixed lists run on every CI run, each item applied as a patch to its own copy of the
tree (`tests/lib/tree.tcl`), and each patch says in its first lines that it is a deliberate
test bug:

- `tests/faults/` (`faults.tsv`): defects of the design (a swapped base, a missized or
  shorted device, an opened contact, a doubled capacitor, swapped ports; on dac8 an MSB row
  pair's output via opened, caught by LVS and, on the copy's extracted netlist, by the
  specification check; an LSB unit widened; two groups' units trading places, caught by the
  placement check against the map; the guard ring deleted; two bits swapped in the subcircuit
  line) that the flow's named check must catch with its own verdict. `tests/test_z_faults.tcl`.
- `tests/mutants/*.patch`: bugs in the flow's own code (flow/, crosscheck/, the cells'
  rows.tcl and bench.tcl, tests/faults/run.tcl): a comparison turned, a worst value taken as
  the best, a corner or frequency left out, a parsed line skipped, a tolerance doubled or
  loosened, a check deleted. Each header names the tests that must kill it (`# killed by:`
  cases of `tests/cases/<step>/run.tcl` or tests of a `tests/test_*.tcl`); the runner
  (`tests/mutants/run.tcl`, `make mutants`) runs only those tests in the copy, and a mutant is
  killed only when one of them prints FAIL: a pass, a silent or crashed runner, a hang (ended
  by a poll count) and a patch that does not apply are survivals, and a survivor fails CI
  (`tests/test_y_mutants.tcl`). The failing cases match the gate's own message, so a crash of
  the gate is not a catch. The runner's own cases: `tests/cases/mutants/`.

The fixed list holds 348 mutants (342 until issue 8, whose new ones hit the placement check,
the netlist compare's check of a guessed pairing, a DAC run's completeness, the run-log check of a gmin stepping, the worst array of a
block of arrays and dac_arrays' full-scale row), named by the gate they hit (the counts by gate are of the 342): figures 34 (crosscheck/figures.py
and the cells' figure modules), check 25 and judge 15 (flow/check.tcl, flow/lib/judge.tcl), xcheck 24,
tables 3 and spice 5 (the cross-check), rows 21 and bench 18 (cells/*/rows.tcl, bench.tcl and
flow/lib/bench.tcl), xanalysis 16 (crosscheck/analysis.py), pex 17 and ncompare 7 (extraction and its
netlist compare), ngspice 14 and sim 8 (the simulation step), guardring 14, drc 13, lvs 12, cdl 5,
gds 11, area 4, spec 13, unmet 11, ledger 8, faults 10, netlist 11, tiler 10, metrics 8, common 5.
They hold the review's list (the SOA-warning parser off, a corner or 20.2 GHz left out of a row,
the cross-check's tolerances loosened to 0.09 dB / 0.9 deg, its polarity and weight-range block
deleted or turned to max, figures.py's least weight range turned greatest and its tolerances x30,
a check table without a row's lines, the extracted capacitance total doubled, the netlist
compare's tolerance at 1e-3, the guard-ring reach at 1.2 um or 0.85 um, the unmet list printing
another row's figure, the spec compare without a direction or without temperature and
impedance, the faults runner exiting 0 on misses) and, gate by gate, comparisons turned, worst
values taken as best, a corner, frequency or Monte Carlo run left out, parsed lines skipped and
tolerances doubled. On a clean clone of e7718a3 (CI=true, empty HOME, held to 2 cores,
2026-12-17) every one was killed by a test its header names: "mutants: all killed (342 mutants in
227 s on 2 jobs)" of the CI run's 840 s (exit 0, "1878 passed, 1 failed": the one failure is the
listed miss fault/ppf_cap_double_first).

Found by the new tests and mended in the product: ngspice's stderr was merged into its stdout
pipe and cut an SOA warning line in a real bench run, and a warning line the parser could not
read counted as none (flow/lib/ngspice.tcl: stderr kept apart, an unreadable warning stops the
step); the vga_slice cross-check computed both sides of its polarity and weight-range figures
with one function (now from the Touchstone files' complex S21 on the numpy side); figures.py
accepted a check table missing a row, run or frequency and never recomputed the extracted
capacitance total; the DRC step added up two reports; the guard-ring step left a table of 0
unringed groups when the layout had lost its MOSFETs; the ledger added a row met twice twice;
the numpy search of the hand analysis was compared on its RMS errors only (now also its mean
gain, 0.05 dB: a halved target amplitude passed before).

`tests/mutants/draw.tcl --seed S --count N` is a score, not a gate (CI does not run it): it
draws N random operator mutations of the same code (a comparison turned, min and max
exchanged, a decimal constant doubled, a line deleted; each kind drawn with equal chance),
runs the whole fast runners that the fixed list names for the mutated file on each (every
such runner for a file the list does not touch) after running them once on the unmutated
tree, and prints the kill ratio and the survivors.

`tclsh tests/mutants/draw.tcl --seed 20261217 --count 60 --jobs 5` on e90e778 (2026-12-17): 60
mutants from 5037 places in 36 files, **53 of 60 killed (88 %)**, all by a FAIL line; 7 survived,
none a gap of a gate's verdict:
- flow/lvs.tcl:152 deleted (the lvsdb reader's skip of '#' tokens): the kit's reports hold no
  '#' but their header line, which the reader passes by anyway.
- flow/gds.tcl:153 (the guard-ring contact size the contact pitch is made from, 0.16 to 0.32):
  fewer contacts; the copy's vga_slice layout is still DRC- and LVS-clean and ringed (gds, drc,
  lvs and guardring steps run on it by hand), so no gate is misled.
- flow/gds.tcl:48 (the npn ring box) and flow/gds.tcl:108 (the cut rows off centre): the fast
  runners do not draw the real layout, the flow in CI does: the copies fail the kit's DRC (374
  and 539 violations) and the first also LVS.
- cells/iq_generator/bench.tcl:49 (the Q phase written to 0.01 deg): the fast runners do not
  simulate iq_generator; in CI the flow's cross-check disagrees on it (18 DISAGREE lines at
  1e-4 deg, run by hand on a copy).
- flow/sim.tcl:226 (one time-out for a step's runs, the least of its benches' time-outs for the
  greatest): the same today, as every block's benches share one timeout_s.
- crosscheck/analysis.py:351 (the numpy search's candidate band from the least instead of the
  largest coordinate): a narrower search window; it still finds states within the compare's
  0.05 deg and 0.02 dB on the tests' 32-code tables (a search heuristic, not a figure).
Four earlier draws of the same seed on earlier commits (42, 48, 52 and 52 of 60; the first before
draw.tcl left comments, docstrings and quoted text alone) gave the finds that became cases and
mutants: the
tiler cases crashing on a tiler bug, the faults runner on an empty list, iq_generator's deck
check never run by a fast test, the two SPICE number readers' suffixes, the unmet list's scope
text, the code search's amplitude on overlapping quadrants, a kit PCell through the writer, and
the hand analysis's numpy search aiming at another amplitude unseen.

## House

    cells/<cell>/      netlist (.spice), layout.tcl, parts/ports lists; a simulated block also
                       benches.tsv, bench_*.cir (ngspice decks), bench.tcl, rows.tcl
    flow/              one Tcl script per step: gds, drc, lvs, guardring, area, pex,
                       sim, check, unmet, ledger, spec_compare; lib/ shared Tcl (bench.tcl:
                       benches and marked places; tiler.tcl; metrics.tcl: RMS errors, state
                       order, code-table search, constellation)
    analysis/          the hand analysis: run.tcl and one script a section; circuits/ its decks;
                       REPORT.md (committed, regenerated by every CI run)
    spec/              table.tsv (brief rows + block rows), operating.tsv (supply,
                       frequencies, states, temperature, impedance), corners.tsv,
                       ledger.tsv (rows once met), built.tsv (evidence per inventory item),
                       estimates.tsv (analysis figures printed beside unjudged core rows)
    crosscheck/        numpy + scikit-rf recomputation of every figure (xcheck.py, figures.py;
                       cells/<block>.py per block) and of the hand analysis (analysis.py)
    tests/             run.tcl (harness), test_*.tcl, cases/, fixtures/, faults/ (planted design
                       faults), mutants/ (planted bugs of the flow's code; draw.tcl)

Generated views live in build/ (never committed).
