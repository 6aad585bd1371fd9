"""Independent cross-check of the sim step with numpy and scikit-rf.

    build/venv-xcheck/bin/python crosscheck/xcheck.py <design> <schematic|extracted>
        [--results DIR] [--sim DIR] [--corners typ,slow,fast]

flow/sim.tcl computes gain and phase of S21 in Tcl from ngspice's .ac data and writes
them to results/sim_<netlist>_<corner>.tsv. This script reads the Touchstone files
that the same runs wrote from the .sp analysis, computes gain (dB) and phase (deg) of
S21 with numpy, and compares each point: gain within 0.05 dB and phase within 0.5 deg
(circularly), tight enough to catch a factor of 2 (6 dB), a swapped sense (180 deg)
and swapped weight ends. It also recomputes the slice's polarity and weight-range
figures from the Touchstone files and compares them with the same figures formed
from the Tcl numbers.

Writes results/crosscheck_<netlist>.tsv (this netlist's figures) and
results/crosscheck.tsv (the figures of every netlist cross-checked so far whose file
is newer than its sim results, with one `compared` and one `disagreements` total),
both in the project's measurement form. Exit 1 on any disagreement (files written),
and on a missing or unreadable input (no crosscheck file left behind).
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tables import InputError, read_tsv, number, read_s21, wrap

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["netlist", "corner", "select", "weight", "freq_GHz", "quantity", "value"]
SELECTS = ("straight", "crossed")
TOL_DB = 0.05
TOL_DEG = 0.5


def conditions():
    c = {r["item"]: r["value"] for r in read_tsv(ROOT / "spec" / "operating.tsv")}
    freqs = c["frequencies_GHz"].split()
    return freqs, 2.0 * float(c["reference_impedance_ohm"])


def wrap180(d):
    """Angle difference folded into (-180, 180]."""
    return wrap(d, -180.0)


def read_sim(path, netlist, corner, freqs):
    """Tcl figures: {(select, weight, freq): (db, deg)} from one sim results file."""
    rows = read_tsv(path)
    for col in HEADER:
        if rows and col not in rows[0]:
            raise InputError(f"{path}: column {col} missing")
    got = {}
    for r in rows:
        if r["quantity"] not in ("s21_db", "s21_deg"):
            continue
        if r["netlist"] != netlist or r["corner"] != corner:
            raise InputError(f"{path}: row of {r['netlist']}/{r['corner']} in the file of {netlist}/{corner}")
        key = (r["select"], r["weight"], r["freq_GHz"])
        if r["freq_GHz"] not in freqs:
            raise InputError(f"{path}: frequency {r['freq_GHz']} is not one of the conditions' {freqs}")
        slot = got.setdefault(key, {})
        if r["quantity"] in slot:
            raise InputError(f"{path}: {r['quantity']} twice for {key}")
        slot[r["quantity"]] = number(r["value"], f"{path} {key} {r['quantity']}")
    figures = {}
    for key, slot in got.items():
        if set(slot) != {"s21_db", "s21_deg"}:
            raise InputError(f"{path}: {key} lacks {sorted({'s21_db', 's21_deg'} - set(slot))}")
        figures[key] = (slot["s21_db"], slot["s21_deg"])
    if not figures:
        raise InputError(f"{path}: no s21_db/s21_deg measurements")
    return figures


def settings_of(figures, freqs, path):
    """The (select, weight) settings of a sim file; each must hold every frequency."""
    settings = sorted({(s, w) for (s, w, _f) in figures})
    for s, w in settings:
        for f in freqs:
            if (s, w, f) not in figures:
                raise InputError(f"{path}: {s}/{w} has no S21 at {f} GHz")
    for s in SELECTS:
        for w in ("hi", "lo"):
            if (s, w) not in settings:
                raise InputError(f"{path}: setting {s}/{w} missing")
    return settings


def read_s2p(path, freqs, z0):
    """S21 of a Touchstone file at the conditions' frequencies: {freq label: complex}."""
    return {label: complex(v) for label, v in zip(freqs, read_s21(path, freqs, z0))}


def gain_db(s):
    return float(20.0 * np.log10(np.abs(s)))


def phase_deg(s):
    p = float(np.degrees(np.angle(s)))
    return p + 360.0 if p <= -180.0 else p


def s2p_path(simdir, design, netlist, corner, select, weight):
    return (simdir / netlist / corner / f"{select}_{weight}" /
            f"{design}_{netlist}_{corner}_{select}_{weight}.s2p")


def fmt(v):
    return f"{v:.6f}"


def slice_figures(src, f):
    """Polarity and weight-range figures at one frequency from {(select, weight, f): (db, deg)}."""
    st, cr = src[("straight", "hi", f)], src[("crossed", "hi", f)]
    return {
        "polarity_phase_deg": abs(wrap180(cr[1] - st[1] - 180.0)),
        "polarity_gain_db": abs(cr[0] - st[0]),
        # the worse select, as the row is judged
        "weight_range_db": min(src[(s, "hi", f)][0] - src[(s, "lo", f)][0] for s in SELECTS),
    }


def crosscheck_corner(design, netlist, corner, resdir, simdir, freqs, z0):
    """Measurement lines and (compared, disagreements, messages) of one corner."""
    path = resdir / f"sim_{netlist}_{corner}.tsv"
    tcl = read_sim(path, netlist, corner, freqs)
    settings = settings_of(tcl, freqs, path)
    py = {}
    for s, w in settings:
        s21 = read_s2p(s2p_path(simdir, design, netlist, corner, s, w), freqs, z0)
        for f in freqs:
            py[(s, w, f)] = (gain_db(s21[f]), phase_deg(s21[f]))

    lines, msgs = [], []
    compared = 0

    def compare(tag, what, a, b, tol, circular):
        nonlocal compared
        compared += 1
        d = wrap180(a - b) if circular else a - b
        lines.append(list(tag) + [f"{what}_xcheck", fmt(a)])
        lines.append(list(tag) + [f"{what}_diff", fmt(d)])
        if abs(d) > tol:
            msgs.append(f"{' '.join(tag)} {what}: numpy {a:.4f}, Tcl {b:.4f}, differ by {d:.4f} (> {tol})")

    for (s, w, f), (gdb, gdeg) in sorted(py.items()):
        tag = (netlist, corner, s, w, f)
        compare(tag, "s21_db", gdb, tcl[(s, w, f)][0], TOL_DB, False)
        compare(tag, "s21_deg", gdeg, tcl[(s, w, f)][1], TOL_DEG, True)

    # The slice's figures, recomputed from the Touchstone files and formed the same way
    # from the Tcl numbers; a difference of two compared values may differ by twice the tolerance.
    for f in freqs:
        tag = (netlist, corner, "-", "-", f)
        fig_py, fig_tcl = slice_figures(py, f), slice_figures(tcl, f)
        for q, tol in (("polarity_phase_deg", 2 * TOL_DEG), ("polarity_gain_db", 2 * TOL_DB),
                       ("weight_range_db", 2 * TOL_DB)):
            compare(tag, q, fig_py[q], fig_tcl[q], tol, False)
    return lines, compared, msgs


def write_meas(path, lines):
    tmp = path.with_name(path.name + ".tmp")
    with open(tmp, "w") as fh:
        fh.write("\t".join(HEADER) + "\n")
        for l in lines:
            assert len(l) == 7, l
            fh.write("\t".join(str(x) for x in l) + "\n")
    os.replace(tmp, path)


def merged(resdir, netlists):
    """Figures of every netlist's crosscheck file that is newer than its sim results."""
    lines, compared, disagreements, used = [], 0, 0, []
    for n in netlists:
        own = resdir / f"crosscheck_{n}.tsv"
        if not own.is_file():
            continue
        sims = list(resdir.glob(f"sim_{n}_*.tsv"))
        if any(s.stat().st_mtime > own.stat().st_mtime for s in sims):
            print(f"xcheck: note: {own.name} is older than the sim results of {n}; left out of crosscheck.tsv")
            continue
        for r in read_tsv(own):
            if r["quantity"] == "compared_netlist":
                compared += int(number(r["value"], own))
            elif r["quantity"] == "disagreements_netlist":
                disagreements += int(number(r["value"], own))
            lines.append([r[c] for c in HEADER])
        used.append(n)
    tag = ["+".join(used), "-", "-", "-", "-"]
    return lines + [tag + ["compared", str(compared)], tag + ["disagreements", str(disagreements)]]


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("design")
    ap.add_argument("netlist", choices=["schematic", "extracted"])
    ap.add_argument("--results", help="folder of sim_*.tsv and of the crosscheck files written")
    ap.add_argument("--sim", help="folder holding <netlist>/<corner>/<select>_<weight>/*.s2p")
    ap.add_argument("--corners", help="comma list; default every corner of spec/corners.tsv")
    a = ap.parse_args(argv)

    resdir = Path(a.results) if a.results else ROOT / "build" / a.design / "results"
    simdir = Path(a.sim) if a.sim else ROOT / "build" / a.design / "sim"
    own = resdir / f"crosscheck_{a.netlist}.tsv"
    summary = resdir / "crosscheck.tsv"
    # whatever happens below, no earlier verdict of this netlist may stand
    for p in (own, summary):
        if p.exists():
            p.unlink()
    try:
        freqs, z0 = conditions()
        all_corners = [r["corner"] for r in read_tsv(ROOT / "spec" / "corners.tsv")]
        corners = a.corners.split(",") if a.corners else all_corners
        for c in corners:
            if c not in all_corners:
                raise InputError(f"corner {c} is not in spec/corners.tsv")
        lines, compared, msgs = [], 0, []
        for c in corners:
            l, n, m = crosscheck_corner(a.design, a.netlist, c, resdir, simdir, freqs, z0)
            lines += l
            compared += n
            msgs += m
    except InputError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1

    tag = [a.netlist, "-", "-", "-", "-"]
    lines += [tag + ["compared_netlist", str(compared)], tag + ["disagreements_netlist", str(len(msgs))]]
    resdir.mkdir(parents=True, exist_ok=True)
    write_meas(own, lines)
    try:
        write_meas(summary, merged(resdir, ["schematic", "extracted"]))
    except InputError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1
    for m in msgs:
        print(f"DISAGREE {m}")
    print(f"xcheck: {a.design} {a.netlist}: {compared} figures compared over corners "
          f"{','.join(corners)}, {len(msgs)} disagreements; wrote {own} and {summary}")
    return 1 if msgs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
