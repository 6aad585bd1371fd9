"""Independent recomputation of every reported figure of the specification check.

    build/venv-xcheck/bin/python crosscheck/figures.py <design> [--results DIR] [--sim DIR]
        [--gds PATH] [--pex PATH]

Reads results/check.tsv (written by flow/check.tcl) and recomputes each figure in it
from the raw files of the simulation step and the sign-off steps, without any of the Tcl code.

Rows and what is done with them:
  simulation rows (per netlist schematic|extracted, run, frequency): recomputed by the cell's
    own module crosscheck/cells/<design>.py (load_run, figure; its docstring says how and with
    what tolerances), which reads the run folders build/<design>/sim/<bench>/<netlist>/<run>/
  recomputed here (sign-off):
    area (width x height of the design's cell in the GDS, bounding box built here from
      every shape of every layer through the hierarchy, read with KLayout in a
      subprocess of $PYTHON_EXE), signoff_pex (parasitic C elements counted in the
      extracted netlist build/<design>/pex/<design>.pex.spice, each subcircuit as many times
      as the design's circuit calls it) and, on a line of its own
      (row pex_cap_total_fF), the capacitance total that results/pex.tsv reports (and the
      row's note quotes), summed here from the same netlist's C values
  not recomputed, by design (verdict 'tool_verdict', not a failure):
    signoff_drc (the kit deck's own error count), signoff_lvs (the kit LVS's match
    flag), guard_ring (the project's own layout check's count: recomputing it means a
    second ring finder), map_check (the placement check's count, flow/mapcheck.py: it
    reads the LVS database itself), crosscheck (a count of disagreements of crosscheck/xcheck.py:
    itself a cross-check; the cell module recomputes the underlying figures directly)
  anything else (an unknown row, a netlist other than schematic|extracted on a
  simulation row): failure 'NOT_RECOMPUTED'.
A figure whose inputs are missing or unreadable is 'NOT_RECOMPUTED' (exit 1), never skipped.
Completeness (exit 1, "incomplete check.tsv"): every simulation row of the cell module must
be there for every run of its bench (cells/<design>/benches.tsv; the module's bench_of;
--corners narrows the runs as flow/check.tcl's --corners does), each with every term and
frequency once (the module's expected); a row with no line at all fails.

Tolerances (|tcl - numpy| <= atol + rtol*|numpy|): the cell module's TOL for its rows; here
  area (um2)                 rtol 1e-4, atol 0.01 um2 (Tcl rounds w, h to 1 nm)
  pex capacitor count        exact
  pex capacitance total (fF) rtol 1e-5, atol 1e-6 fF (pex.tsv writes 6 significant digits;
                             a doubled total is +100 %)
Writes results/figures_xcheck.tsv (row term corner freq netlist figure_tcl figure_numpy
diff verdict). Exit 0 only when every line agrees (or is a documented tool verdict);
exit 1 on any disagreement, any figure not recomputed, or a missing/garbled check.tsv
(then no figures_xcheck.tsv is left behind).
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tables import InputError, read_text, read_tsv, number, wrap
from spice import spice_lines, subcircuits, spice_value, positional
from cellmodule import cell_module

ROOT = Path(__file__).resolve().parent.parent
CHECK_HEADER = ["block", "id", "term", "corner", "freq_GHz", "netlist", "figure", "limit",
                "margin", "verdict", "note"]
OUT_HEADER = ["row", "term", "corner", "freq", "netlist", "figure_tcl", "figure_numpy",
              "diff", "verdict"]
NETLISTS = ("schematic", "extracted")
# sign-off rows recomputed here, row -> (atol, rtol); the simulation rows' tolerances are the
# cell module's (TOL)
SIGNOFF_TOL = {
    "area": (0.01, 1e-4),
    "signoff_pex": (0.0, 0.0),
    "pex_cap_total_fF": (1e-6, 1e-5),
}
TOOL_VERDICT_ROWS = ("signoff_drc", "signoff_lvs", "guard_ring", "crosscheck", "map_check")


def items_of(path):
    return {r["item"]: r["value"] for r in read_tsv(path)}


def area_um2(gds, design):
    """Width x height of the cell's box, built from every shape through the hierarchy."""
    if not gds.is_file():
        raise InputError(f"GDS missing: {gds} (area not recomputed)")
    py = os.environ.get("PYTHON_EXE")
    if not py:
        raise InputError("PYTHON_EXE is not set (a Python with the klayout module)")
    script = r"""
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
if not ly.has_cell(sys.argv[2]): sys.exit("no cell " + sys.argv[2])
top = ly.cell(sys.argv[2])
box = db.Box()
for li in ly.layer_indexes():
    it = db.RecursiveShapeIterator(ly, top, li)
    while not it.at_end():
        box += it.shape().bbox().transformed(it.trans())
        it.next()
if box.empty(): sys.exit("no shape in " + sys.argv[2])
print(box.left, box.bottom, box.right, box.top, repr(ly.dbu))
"""
    try:
        r = subprocess.run([py, "-c", script, str(gds), design], capture_output=True, text=True,
                           timeout=120)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise InputError(f"klayout subprocess: {err}") from err
    if r.returncode != 0:
        raise InputError(f"klayout on {gds}: {(r.stderr or r.stdout).strip()[-300:]}")
    f = r.stdout.split()
    if len(f) != 5:
        raise InputError(f"klayout on {gds}: unparsed output {r.stdout!r}")
    l, b, rt, t = (int(x) for x in f[:4])
    dbu = float(f[4])
    return (rt - l) * dbu * (t - b) * dbu


def pex_caps(path, design):
    """Parasitic capacitors of the converted extracted netlist: C elements (kit devices are X
    calls), each 'C n1 n2 value', counted in the circuit the design's subcircuit makes: a
    subcircuit called n times below it counts n times (a composed netlist calls each part's
    extraction once per instance; flow/pex.tcl counts them so), one not called not at all.
    Returns (count, total in fF)."""
    lines = spice_lines(read_text(path), path)
    subs = subcircuits(lines, path)
    if design not in subs:
        raise InputError(f"{path}: no .subckt {design}")
    for sub in subs.values():
        sub["times"] = 0

    def call(name, above):
        if name in above:
            raise InputError(f"{path}: subcircuit {name} calls itself through {' '.join(above)}")
        subs[name]["times"] += 1
        for w in subs[name]["body"]:
            if w[0].startswith("x") and positional(w)[-1] in subs:
                call(positional(w)[-1], above + [name])

    call(design, [])
    n, total = 0, 0.0
    for sub in subs.values():
        for w in sub["body"]:
            if not w[0].startswith("c"):
                continue
            if len(w) != 4:
                raise InputError(f"{path}: capacitor line not 'C n1 n2 value': {' '.join(w)}")
            n += sub["times"]
            total += sub["times"] * spice_value(w[3], f"{path} {w[0]}")
    return float(n), total * 1e15


def pex_tsv_total(resdir):
    """The extraction step's reported capacitance total (results/pex.tsv, pex_cap_total_fF)."""
    path = resdir / "pex.tsv"
    found = [r["value"] for r in read_tsv(path) if r.get("quantity") == "pex_cap_total_fF"]
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} pex_cap_total_fF lines, expected one")
    return number(found[0], f"{path} pex_cap_total_fF")


def bench_runs(design, only):
    """The runs of each bench of the cell (cells/<design>/benches.tsv): bench -> set of
    (netlist, run). A corner bench makes one run per corner, a Monte Carlo bench mc01..mcNN
    at its one corner; only: the corners asked for (None: all)."""
    out = {}
    for b in read_tsv(ROOT / "cells" / design / "benches.tsv"):
        for c in ("bench", "netlists", "corners", "mc_runs"):
            if c not in b:
                raise InputError(f"cells/{design}/benches.tsv: column {c} missing")
        corners = [c for c in b["corners"].split(",") if only is None or c in only]
        mc = int(number(b["mc_runs"], f"benches.tsv {b['bench']} mc_runs"))
        runs = [f"mc{k:02d}" for k in range(1, mc + 1)] if mc > 0 and corners else corners
        out[b["bench"]] = {(n, r) for n in b["netlists"].split(",") for r in runs}
    return out


# ---- comparison ------------------------------------------------------------------------------
def agrees(tol, tcl, mine, window):
    atol, rtol = tol
    d = tcl - mine
    if abs(d) <= atol + rtol * abs(mine):
        return True, d
    if window is not None:
        # phases: the same angle across the window's edge is the same figure (numerical noise);
        # only accept it when our value sits at the edge
        at_edge = min(abs(mine - window), abs(mine - window - 360.0)) <= atol
        dw = wrap(d, -180.0)
        if at_edge and abs(dw) <= atol and window < tcl <= window + 360.0:
            return True, dw
    return False, d


def load_check(path, design):
    rows = read_tsv(path, CHECK_HEADER)
    if not rows:
        raise InputError(f"{path}: no figure lines")
    seen = set()
    for n, r in enumerate(rows, 1):
        if r["block"] != design:
            raise InputError(f"{path}: line {n} is of block {r['block']!r}, not {design}")
        key = (r["id"], r["term"], r["corner"], r["freq_GHz"], r["netlist"])
        if key in seen:
            raise InputError(f"{path}: figure {key} twice")
        seen.add(key)
        for c in ("id", "term", "corner", "freq_GHz", "netlist"):
            if not re.fullmatch(r"[A-Za-z0-9_.+-]+", r[c]):
                raise InputError(f"{path}: line {n}: garbled {c} {r[c]!r}")
        r["fig"] = number(r["figure"], f"{path} line {n} figure")
    return rows


def completeness(rows, freqs, cell, runs):
    """Every simulation row of the cell is there for every run of its bench (runs: bench ->
    {(netlist, run)}), and every (row, netlist, run) carries every term and frequency once."""
    msgs = []
    groups = {}
    for r in rows:
        if r["id"] in cell.SIM_ROWS:
            groups.setdefault((r["id"], r["netlist"], r["corner"]), set()).add((r["term"], r["freq_GHz"]))
    for rid in cell.SIM_ROWS:
        # one bench, or a tuple of benches whose runs the row is judged on together
        benches = cell.bench_of(rid)
        benches = (benches,) if isinstance(benches, str) else tuple(benches)
        bench = ",".join(benches)
        missing = [b for b in benches if b not in runs]
        if missing or not benches:
            msgs.append(f"{rid}: its bench {','.join(missing) or '(none)'} is not in the cell's benches.tsv")
            continue
        want = set().union(*(runs[b] for b in benches))
        have = {(n, c) for (i, n, c) in groups if i == rid}
        if not have:
            msgs.append(f"{rid}: no figure at all (bench {bench} makes {len(want)} runs)")
            continue
        if want - have:
            msgs.append(f"{rid}: no figures for runs {sorted(want - have)} of bench {bench}")
        if have - want:
            msgs.append(f"{rid}: figures for runs {sorted(have - want)} that bench {bench} does not make")
    for (rid, n, c), have in sorted(groups.items()):
        want = cell.expected(rid, freqs)
        if have != want:
            msgs.append(f"{rid} {n} {c}: figures for {sorted(have)}, expected {sorted(want)}")
    return msgs


def fmt(v):
    return "-" if v is None else f"{v:.9g}"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("design")
    ap.add_argument("--results", help="folder of check.tsv (and of figures_xcheck.tsv written)")
    ap.add_argument("--sim", help="folder holding <bench>/<netlist>/<run>/ (the sim step's run folders)")
    ap.add_argument("--gds", help="layout for the area row (default build/<design>/gds/<design>.gds)")
    ap.add_argument("--pex", help="extracted netlist (default build/<design>/pex/<design>.pex.spice)")
    ap.add_argument("--corners", help="comma list: the corners the check covers (as flow/check.tcl's "
                    "--corners; default every corner of the cell's benches)")
    a = ap.parse_args(argv)
    build = ROOT / "build" / a.design
    resdir = Path(a.results) if a.results else build / "results"
    simdir = Path(a.sim) if a.sim else build / "sim"
    gds = Path(a.gds) if a.gds else build / "gds" / f"{a.design}.gds"
    pex = Path(a.pex) if a.pex else build / "pex" / f"{a.design}.pex.spice"
    out_path = resdir / "figures_xcheck.tsv"
    if out_path.exists():
        out_path.unlink()   # no earlier verdict may stand, whatever happens below

    try:
        rows = load_check(resdir / "check.tsv", a.design)
        cond = items_of(ROOT / "spec" / "operating.tsv")
        freqs = cond["frequencies_GHz"].split()
        z0 = 2.0 * number(cond["reference_impedance_ohm"], "reference_impedance_ohm")
        cell = cell_module(a.design)
        tolerance = dict(SIGNOFF_TOL)
        tolerance.update(cell.TOL)
        runs = bench_runs(a.design, a.corners.split(",") if a.corners else None)
    except InputError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1

    corners = {}     # (netlist, corner) -> Corner or InputError
    signoff = {}     # row -> value or InputError
    out, bad = [], []
    for msg in completeness(rows, freqs, cell, runs):
        bad.append(f"incomplete check.tsv: {msg}")

    for r in rows:
        rid, term, c, f, n, tcl = r["id"], r["term"], r["corner"], r["freq_GHz"], r["netlist"], r["fig"]
        tag = [rid, term, c, f, n]
        mine, window, why = None, None, ""
        try:
            if rid in TOOL_VERDICT_ROWS:
                out.append(tag + [fmt(tcl), "-", "-", "tool_verdict"])
                continue
            if rid in cell.SIM_ROWS:
                if n not in NETLISTS:
                    raise InputError(f"netlist {n!r} of a simulation row")
                if rid in cell.FREQ_ROWS:
                    if f not in freqs:
                        raise InputError(f"frequency {f} is not one of {freqs}")
                    fi = freqs.index(f)
                else:
                    if f != "-":
                        raise InputError(f"frequency {f} on a DC row")
                    fi = None
                if (n, c) not in corners:
                    try:
                        corners[(n, c)] = cell.load_run(ROOT, a.design, n, c, simdir, freqs, z0)
                    except InputError as err:
                        corners[(n, c)] = err
                cn = corners[(n, c)]
                if isinstance(cn, InputError):
                    raise cn
                mine, window = cell.figure(cn, rid, term, fi)
            elif rid == "area":
                if rid not in signoff:
                    try:
                        signoff[rid] = area_um2(gds, a.design)
                    except InputError as err:
                        signoff[rid] = err
                mine = signoff[rid]
            elif rid == "signoff_pex":
                if rid not in signoff:
                    try:
                        signoff[rid] = pex_caps(pex, a.design)
                    except InputError as err:
                        signoff[rid] = err
                if isinstance(signoff[rid], InputError):
                    raise signoff[rid]
                mine = signoff[rid][0]
                # the extraction step's reported total, results/pex.tsv (the row's note quotes
                # it), recomputed from the same netlist: a line of its own
                ttag = ["pex_cap_total_fF", "-", "-", "-", "extracted"]
                try:
                    reported = pex_tsv_total(resdir)
                except InputError as err:
                    out.append(ttag + ["-", fmt(signoff[rid][1]), "-", "NOT_RECOMPUTED"])
                    bad.append(f"{' '.join(ttag)}: not compared: {err}")
                else:
                    ok, d = agrees(tolerance["pex_cap_total_fF"], reported, signoff[rid][1], None)
                    out.append(ttag + [fmt(reported), fmt(signoff[rid][1]), fmt(d), "agree" if ok else "DISAGREE"])
                    if not ok:
                        bad.append(f"{' '.join(ttag)}: pex.tsv {reported:.6g} fF, numpy {signoff[rid][1]:.6g} fF "
                                   f"from {pex}, differ by {d:.3g}")
            else:
                raise InputError(f"no independent rule for row {rid}")
            if isinstance(mine, InputError):
                raise mine
        except InputError as err:
            out.append(tag + [fmt(tcl), "-", "-", "NOT_RECOMPUTED"])
            bad.append(f"{' '.join(tag)}: not recomputed: {err}")
            continue
        ok, d = agrees(tolerance[rid], tcl, mine, window)
        out.append(tag + [fmt(tcl), fmt(mine), fmt(d), "agree" if ok else "DISAGREE"])
        if not ok:
            bad.append(f"{' '.join(tag)}: Tcl {tcl:.6g}, numpy {mine:.6g}, differ by {d:.3g} "
                       f"(tolerance {tolerance[rid][0]:g} + {tolerance[rid][1]:g} x |figure|)")

    resdir.mkdir(parents=True, exist_ok=True)
    tmp = out_path.with_name(out_path.name + ".tmp")
    with open(tmp, "w") as fh:
        fh.write("\t".join(OUT_HEADER) + "\n")
        for line in out:
            fh.write("\t".join(line) + "\n")
    os.replace(tmp, out_path)
    for m in bad:
        print(f"FIGURE {m}")
    nagree = sum(1 for l in out if l[-1] == "agree")
    ntool = sum(1 for l in out if l[-1] == "tool_verdict")
    print(f"figures: {a.design}: {len(rows)} figures of check.tsv and {len(out) - len(rows)} reported by a "
          f"step, {nagree} recomputed and agree, {ntool} tool verdicts not recomputed by design, "
          f"{len(bad)} problems; wrote {out_path}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
