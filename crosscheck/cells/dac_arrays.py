"""dac_arrays's figures for the cross-check scripts (crosscheck/xcheck.py, crosscheck/figures.py),
computed with numpy and scipy from the raw files of its bench (cells/dac_arrays/bench_dc.cir; run
folders build/dac_arrays/sim/dc/extracted/<corner>/ and sim/dc_schematic/schematic/typ/).

The four arrays are dac8 arrays, so everything a run is read and built with is dac8's module
(crosscheck/cells/dac8.py, whose docstring says how: the deck, the op files, the log, the decoder,
the switch currents and the transfer built at all 256 codes), run here per array: the arrays
(cells/dac_arrays/arrays.tsv) give each array's instance in the DUT (its switches are
<instance>.<unit>.<switch> in the schematic, paired as AIP.U03_01.MA and so on in the extraction's
build/dac_arrays/pex/dac_arrays.pairs.tsv), its output ports (iout_ip, iout_b_ip, ...) and its bit
ports (every one at vdig_V times the code's bit, the same code on all four). The sources holding
the eight outputs are found in the deck by their nodes, not taken from arrays.tsv.

xcheck (crosscheck_run): as dac8's, every built point and exact output current of all eight
  outputs of each corner run made on the netlist (extracted: typ, slow, fast; schematic: typ;
  a corner the benches do not make on a netlist adds nothing, and the check's crosscheck row
  wants the count of the runs that are made).
figures (figure), per run, each array's figure as dac8's module computes the same quantity, then
  the array the row is judged on: the one with the least margin by the row's own relation and
  limit in spec/table.tsv (margin: limit - x for <= and <, x - limit for >= and >, -|x - limit|
  for ==, min(x - lo, hi - x) for within; the first array in arrays.tsv on a tie), as
  flow/check.tcl's check::worst takes it:
  dac_dnl             largest |(t[k] - t[k-1]) / LSB - 1| of each array's iout, LSB its own
                      end-point LSB (t[255] - t[0]) / 255
  dac_monotonic       least (t[k] - t[k-1]) / LSB of each array's iout
  dac_full_scale      100 (t[255] / fs_design_A - 1) of each array's iout, fs_design_A of
                      cells/dac_arrays/bench.tsv
  dac_supply_current  largest, over every exact setting, of the current the supply side delivers
                      into the DUT (all eight outputs, vcb, vdig and the one iref source), mA
Tolerances: dac8's for the same quantities (the same files, digits and arithmetic).
"""

import importlib.util
from pathlib import Path

import numpy as np

from tables import InputError, read_tsv

_spec = importlib.util.spec_from_file_location("dac8_arrays_shared", Path(__file__).with_name("dac8.py"))
dac8 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dac8)

ROOT = dac8.ROOT
NCODES = dac8.NCODES
DESIGN = "dac_arrays"
TOL = {
    "dac_dnl": dac8.TOL["dac_dnl_block"],
    "dac_monotonic": dac8.TOL["dac_monotonic"],
    "dac_full_scale": dac8.TOL["dac_full_scale"],
    "dac_supply_current": dac8.TOL["dac_supply_current"],
}
SIM_ROWS = tuple(TOL)
FREQ_ROWS = ()
PHASE_ROWS = ()
load_run = dac8.load_run
crosscheck_run = dac8.crosscheck_run


def expected(row, freqs):
    """The (term, freq) items one run of a row carries on each netlist: one DC figure."""
    return {("-", "-")}


def bench_of(row):
    """The benches every row is judged on (cells/dac_arrays/benches.tsv): the one deck's runs,
    extracted at every corner (dc) and the schematic at typ (dc_schematic)."""
    return ("dc", "dc_schematic")


def margin(x, relation, limit):
    """How far x lies inside the limit (negative: outside)."""
    if relation in ("<=", "<"):
        return float(limit) - x
    if relation in (">=", ">"):
        return x - float(limit)
    if relation == "==":
        return -abs(x - float(limit))
    if relation in ("within", "within_open"):
        lo, hi = (float(v) for v in limit.split(","))
        return min(x - lo, hi - x)
    raise InputError(f"relation {relation!r} has no margin")


def row_limit(row):
    found = [r for r in read_tsv(ROOT / "spec" / "table.tsv") if r["block"] == DESIGN and r["id"] == row]
    if len(found) != 1:
        raise InputError(f"spec/table.tsv: {len(found)} rows {DESIGN}.{row}, expected one")
    return found[0]["relation"], found[0]["limit"]


def figure(r, row, term, fi):
    """(value, window) of one row on one run; no phase rows, so window is None."""
    if term != "-" or fi is not None:
        raise InputError(f"{row}: dac_arrays's rows are DC figures with term '-', not {term!r} at {fi}")
    if row == "dac_supply_current":
        return float(max(e["supply"] for e in r.exact.values()) * 1000.0), None
    per = []
    for a in r.arrays:
        t = r.built[a["iout"]]
        lsb = r.lsb(a["iout"])
        if row == "dac_dnl":
            per.append(float(np.max(np.abs(np.diff(t) / lsb - 1.0))))
        elif row == "dac_monotonic":
            per.append(float(np.min(np.diff(t)) / lsb))
        elif row == "dac_full_scale":
            per.append(float(100.0 * (t[NCODES - 1] / r.items["fs_design_A"] - 1.0)))
        else:
            raise InputError(f"no rule for row {row}")
    rel, lim = row_limit(row)
    m = [margin(x, rel, lim) for x in per]
    return per[int(np.argmin(m))], None
