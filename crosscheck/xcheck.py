"""Independent cross-check of the sim step with numpy and scikit-rf.

    build/venv-xcheck/bin/python crosscheck/xcheck.py <design> <schematic|extracted>
        [--results DIR] [--sim DIR] [--corners typ,slow,fast]

flow/sim.tcl and the cell's Tcl code (cells/<design>/bench.tcl) write each corner run's
measurements to results/sim_<netlist>_<corner>.tsv. The cell's cross-check module,
crosscheck/cells/<design>.py (crosscheck_run), recomputes the raw small-signal points of
every corner run from other files of the same runs with numpy and scikit-rf (vga_slice:
S21 from the .sp Touchstone files) and compares each with the Tcl figure; this script runs
it over the corners and keeps the tally.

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

from tables import InputError, read_tsv, number
from cellmodule import cell_module

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["netlist", "corner", "select", "weight", "freq_GHz", "quantity", "value"]


def conditions():
    c = {r["item"]: r["value"] for r in read_tsv(ROOT / "spec" / "operating.tsv")}
    freqs = c["frequencies_GHz"].split()
    return freqs, 2.0 * float(c["reference_impedance_ohm"])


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
    ap.add_argument("--sim", help="folder holding <bench>/<netlist>/<corner>/ (the sim step's run folders)")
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
        cell = cell_module(a.design)
        freqs, z0 = conditions()
        all_corners = [r["corner"] for r in read_tsv(ROOT / "spec" / "corners.tsv")]
        corners = a.corners.split(",") if a.corners else all_corners
        for c in corners:
            if c not in all_corners:
                raise InputError(f"corner {c} is not in spec/corners.tsv")
        lines, compared, msgs = [], 0, []
        for c in corners:
            l, n, m = cell.crosscheck_run(a.design, a.netlist, c, resdir, simdir, freqs, z0)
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
