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
      extracted netlist build/<design>/pex/<design>.pex.spice)
  not recomputed, by design (verdict 'tool_verdict', not a failure):
    signoff_drc (the kit deck's own error count), signoff_lvs (the kit LVS's match
    flag), guard_ring (the project's own layout check's count: recomputing it means a
    second ring finder), crosscheck (a count of disagreements of crosscheck/xcheck.py:
    itself a cross-check; the cell module recomputes the underlying figures directly)
  anything else (an unknown row, a netlist other than schematic|extracted on a
  simulation row): failure 'NOT_RECOMPUTED'.
A figure whose inputs are missing or unreadable is 'NOT_RECOMPUTED' (exit 1), never skipped.

Tolerances (|tcl - numpy| <= atol + rtol*|numpy|): the cell module's TOL for its rows; here
  area (um2)                 rtol 1e-4, atol 0.01 um2 (Tcl rounds w, h to 1 nm)
  pex capacitor count        exact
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
from spice import spice_lines, subcircuits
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
}
TOOL_VERDICT_ROWS = ("signoff_drc", "signoff_lvs", "guard_ring", "crosscheck")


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


def pex_caps(path):
    """Parasitic capacitors of the converted extracted netlist: C elements (kit devices are X calls)."""
    lines = spice_lines(read_text(path), path)
    subs = subcircuits(lines, path)
    n = 0
    for sub in subs.values():
        n += sum(1 for w in sub["body"] if w[0].startswith("c"))
    return float(n)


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


def completeness(rows, freqs, cell):
    """Every (row, netlist, run) present carries every term and frequency once."""
    msgs = []
    groups = {}
    for r in rows:
        if r["id"] in cell.SIM_ROWS:
            groups.setdefault((r["id"], r["netlist"], r["corner"]), set()).add((r["term"], r["freq_GHz"]))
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
    except InputError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1

    corners = {}     # (netlist, corner) -> Corner or InputError
    signoff = {}     # row -> value or InputError
    out, bad = [], []
    for msg in completeness(rows, freqs, cell):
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
                        signoff[rid] = pex_caps(pex)
                    except InputError as err:
                        signoff[rid] = err
                mine = signoff[rid]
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
    print(f"figures: {a.design}: {len(out)} figures of check.tsv, {nagree} recomputed and agree, "
          f"{ntool} tool verdicts not recomputed by design, {len(bad)} problems; wrote {out_path}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
