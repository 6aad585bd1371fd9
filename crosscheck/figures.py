"""Independent recomputation of every reported figure of the specification check.

    build/venv-xcheck/bin/python crosscheck/figures.py <design> [--results DIR] [--sim DIR]
        [--gds PATH] [--pex PATH]

Reads results/check.tsv (written by flow/check.tcl) and recomputes each figure in it
from the raw files of the simulation step, without any of the Tcl code:
  S21 from the Touchstone (.s2p) files with scikit-rf; the DC figures from ngspice's
  op.dat with its own parsing of the deck (deck.cir of each run folder: its .include
  lines name the DUT netlists, its Xdut line maps the DUT's ports to bench nodes) and
  of the DUT netlists (hierarchy flattened here to the c/b/e nodes of every npn13G2).
The weight ends are found here from the control voltage in op.dat (bench.tsv's
vctl_min_V / vctl_max_V) and the highest weight is the end with the larger |S21|,
so a wrong hi/lo label in the Tcl flow shows up as a disagreement.

Rows and what is done with them:
  recomputed (simulation, per netlist schematic|extracted, corner, frequency):
    slice_sense (per term straight|crossed: phase of S21 at the highest weight,
      straight wrapped into (-180,180], crossed into (-90,270]), slice_polarity_phase,
    slice_polarity_gain, slice_weight_range (worse select: the least hi-lo range),
    slice_tail_constancy ((max-min)/min of the tail current, %, over every setting: the
      sum of |ids| of every MOSFET with its drain OR its source on the input HBTs' common
      emitter node; a layout's fingers alternate, so half may have their source there), hbt_vce / hbt_vbe / hbt_vbc (largest abs terminal voltage over
      every npn13G2 and every setting), hbt_soa_warnings (HBTs named by the model's
      SOA check in each run's ngspice log, added up), supply_current (largest current
      the supply source of the DUT's vcc port delivers, mA; not its magnitude, so a
      sign error shows)
  recomputed (sign-off):
    area (width x height of the design's cell in the GDS, bounding box built here from
      every shape of every layer through the hierarchy, read with KLayout in a
      subprocess of $PYTHON_EXE), signoff_pex (parasitic C elements counted in the
      extracted netlist build/<design>/pex/<design>.pex.spice)
  not recomputed, by design (verdict 'tool_verdict', not a failure):
    signoff_drc (the kit deck's own error count), signoff_lvs (the kit LVS's match
    flag), guard_ring (the project's own layout check's count: recomputing it means a
    second ring finder), crosscheck (a count of disagreements of crosscheck/xcheck.py:
    itself a cross-check; this script recomputes the underlying S21 figures directly)
  anything else (an unknown row, a netlist other than schematic|extracted on a
  simulation row): failure 'NOT_RECOMPUTED'.
A figure whose inputs are missing or unreadable is 'NOT_RECOMPUTED' (exit 1), never skipped.

Tolerances (|tcl - numpy| <= atol + rtol*|numpy|), chosen from what separates the two
paths: Tcl uses ngspice's .ac data (9 digits), this script the .sp Touchstone file (7
digits); .ac and .sp agree to every printed digit. Measured differences on the
schematic slice were at most 3e-6 dB, 1e-5 deg, 5e-7 V, 0 on currents.
  S21 gain figures (dB)      atol 0.01 dB   (factor 2 in |S21|: 6 dB; 10log for 20log:
                                             half the dB figure)
  phase figures (deg)        atol 0.05 deg  (sense swap: 180 deg; factor 2 on a phase
                                             of some 20 deg: 20 deg)
  tail constancy (%)         rtol 1e-3, atol 1e-5 %  (figure about 0.2 %: factor 2 is
                                             +100 %; max-min over max instead of min: 0.1 %)
  HBT voltages (V)           atol 1e-4 V    (Tcl rounds each to 1 uV; least instead of
                                             largest differs by 100s of mV)
  supply current (mA)        rtol 1e-5, atol 1e-6 mA
  area (um2)                 rtol 1e-4, atol 0.01 um2 (Tcl rounds w, h to 1 nm)
  pex capacitor count        exact
Writes results/figures_xcheck.tsv (row term corner freq netlist figure_tcl figure_numpy
diff verdict). Exit 0 only when every line agrees (or is a documented tool verdict);
exit 1 on any disagreement, any figure not recomputed, or a missing/garbled check.tsv
(then no figures_xcheck.tsv is left behind).
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tables import InputError, read_text, read_tsv, number, read_s21, wrap

ROOT = Path(__file__).resolve().parent.parent
CHECK_HEADER = ["block", "id", "term", "corner", "freq_GHz", "netlist", "figure", "limit",
                "margin", "verdict", "note"]
OUT_HEADER = ["row", "term", "corner", "freq", "netlist", "figure_tcl", "figure_numpy",
              "diff", "verdict"]
SELECTS = ("straight", "crossed")
NETLISTS = ("schematic", "extracted")
HBT_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# row -> (atol, rtol)
TOL = {
    "slice_sense": (0.05, 0.0),
    "slice_polarity_phase": (0.05, 0.0),
    "slice_polarity_gain": (0.01, 0.0),
    "slice_weight_range": (0.01, 0.0),
    "slice_tail_constancy": (1e-5, 1e-3),
    "hbt_vce": (1e-4, 0.0),
    "hbt_vbe": (1e-4, 0.0),
    "hbt_vbc": (1e-4, 0.0),
    "supply_current": (1e-6, 1e-5),
    "hbt_soa_warnings": (0.0, 0.0),
    "area": (0.01, 1e-4),
    "signoff_pex": (0.0, 0.0),
}
SIM_ROWS = ("slice_sense", "slice_polarity_phase", "slice_polarity_gain", "slice_weight_range",
            "slice_tail_constancy", "hbt_vce", "hbt_vbe", "hbt_vbc", "hbt_soa_warnings", "supply_current")
FREQ_ROWS = SIM_ROWS[:4]
TOOL_VERDICT_ROWS = ("signoff_drc", "signoff_lvs", "guard_ring", "crosscheck")


def items_of(path):
    return {r["item"]: r["value"] for r in read_tsv(path)}


# ---- SPICE netlists: own parser ------------------------------------------------------
def spice_lines(text, where):
    """Logical lines: lower case, comments dropped, '+' continuations joined."""
    out = []
    for raw in text.split("\n"):
        line = raw.rstrip("\r").strip().lower()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"(^|\s);.*$", "", line)
        line = re.sub(r"\s\$\s.*$", "", line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not out:
                raise InputError(f"{where}: continuation before any line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def positional(words):
    """Node and model words of an element line (name dropped; params: and k=v stop)."""
    pos = []
    for w in words[1:]:
        if w == "params:" or "=" in w:
            break
        pos.append(w)
    return pos


def subcircuits(lines, where):
    subs, cur = {}, None
    for line in lines:
        w = line.split()
        if w[0] == ".subckt":
            if cur is not None:
                raise InputError(f"{where}: .subckt {w[1]} inside {cur}")
            cur = w[1]
            if cur in subs:
                raise InputError(f"{where}: .subckt {cur} defined twice")
            subs[cur] = {"ports": positional(w[1:]), "body": []}
        elif w[0] == ".ends":
            if cur is None:
                raise InputError(f"{where}: .ends outside a subcircuit")
            cur = None
        elif cur is not None:
            subs[cur]["body"].append(w)
    if cur is not None:
        raise InputError(f"{where}: subcircuit {cur} has no .ends")
    return subs


def flatten(subs, cell, portmap, prefix, path, out, depth=0):
    """Collects ('hbt', dev, c, b, e) and ('mos', dev, model, d) with ngspice's flat node names."""
    if depth > 20:
        raise InputError(f"subcircuit nesting too deep at {cell}")

    def node(n):
        if n in portmap:
            return portmap[n]
        if n in ("0", "gnd"):
            return "0"
        return prefix + n

    for w in subs[cell]["body"]:
        name = w[0]
        pos = positional(w)
        kind = name[0]
        dev = f"{path}.{name}" if path else name
        if kind == "q":
            # Q c b e [s] model
            model = pos[-1]
            if model in HBT_MODELS:
                out.append(("hbt", dev, node(pos[0]), node(pos[1]), node(pos[2])))
            continue
        if kind != "x":
            continue
        model, nodes = pos[-1], [node(n) for n in pos[:-1]]
        if model in subs:
            ports = subs[model]["ports"]
            if len(ports) != len(nodes):
                raise InputError(f"{name} in {cell}: {len(nodes)} nodes, {model} has {len(ports)} ports")
            flatten(subs, model, dict(zip(ports, nodes)), f"{prefix}{name}.", dev, out, depth + 1)
        elif model in HBT_MODELS:
            out.append(("hbt", dev, nodes[0], nodes[1], nodes[2]))
        elif model in MOS_MODELS:
            out.append(("mos", dev, model, nodes[0], nodes[2]))


class Bench:
    """What one deck.cir says: DUT devices on bench nodes, port map, supply source."""

    def __init__(self, deck_path, design):
        deck = read_text(deck_path)
        lines = spice_lines(deck, deck_path)
        # file names keep their case (spice_lines folds everything to lower case)
        includes = [Path(m.strip("'\"")) for m in re.findall(r"(?im)^\s*\.include\s+(\S+)", deck)]
        xdut, sources = None, {}
        for line in lines:
            w = line.split()
            if w[0] == ".include":
                continue
            elif w[0] == "xdut":
                xdut = w
            elif w[0].startswith("v") and len(w) >= 3:
                sources[w[0]] = (w[1], w[2])
        if xdut is None or not includes:
            raise InputError(f"{deck_path}: no Xdut line or no .include of the DUT")
        text = "\n".join(read_text(p) for p in includes)
        subs = subcircuits(spice_lines(text, deck_path), deck_path)
        dut = positional(xdut)[-1]
        if dut != design.lower() or dut not in subs:
            raise InputError(f"{deck_path}: Xdut calls {dut}, not a subcircuit {design} of the includes")
        ports = subs[dut]["ports"]
        nodes = positional(xdut)[:-1]
        if len(ports) != len(nodes):
            raise InputError(f"{deck_path}: Xdut has {len(nodes)} nodes, {dut} {len(ports)} ports")
        self.portmap = dict(zip(ports, nodes))
        for p in ("vcc", "in_p", "in_n", "vctl"):
            if p not in self.portmap:
                raise InputError(f"{deck_path}: {dut} has no port {p}")
        devs = []
        flatten(subs, dut, self.portmap, "xdut.", "", devs)
        self.hbts = [d[1:] for d in devs if d[0] == "hbt"]
        self.mos = [d[1:] for d in devs if d[0] == "mos"]
        if not self.hbts:
            raise InputError(f"{deck_path}: no npn13G2 in {dut}")
        # tail: the common emitter node of the HBTs whose base is an input port
        ins = (self.portmap["in_p"], self.portmap["in_n"])
        tails = {e for (_d, _c, b, e) in self.hbts if b in ins}
        if len(tails) != 1:
            raise InputError(f"{deck_path}: input HBTs' emitters on {sorted(tails)}, expected one tail node")
        self.tail = tails.pop()
        # every MOSFET channel on the tail node, drain or source side: a layout's fingers
        # alternate (half of them have their source on the tail)
        self.tail_mos = [d for (d, _m, drain, src) in self.mos
                         if (drain == self.tail) != (src == self.tail)]
        if not self.tail_mos:
            raise InputError(f"{deck_path}: no MOSFET channel on the tail node {self.tail}")
        vccnode = self.portmap["vcc"]
        sup = [v for v, (p, n) in sources.items() if p == vccnode and n == "0"]
        if len(sup) != 1:
            raise InputError(f"{deck_path}: {len(sup)} sources from {vccnode} to ground, expected one")
        self.supply_vec = sup[0] + "#branch"
        self.vctl_node = self.portmap["vctl"]


def read_op(path):
    """op.dat of 'wrdata ... all' with wr_vecnames: one header, one row. name -> value."""
    lines = [l for l in read_text(path).split("\n") if l.strip()]
    if len(lines) != 2:
        raise InputError(f"{path}: {len(lines)} lines, expected a header and one row")
    names, vals = lines[0].split(), lines[1].split()
    if len(names) != len(vals):
        raise InputError(f"{path}: {len(names)} names, {len(vals)} values")
    out = {}
    for n, v in zip(names, vals):
        x = number(v, f"{path} {n}")
        if n in out and out[n] != x:
            raise InputError(f"{path}: vector {n} twice with different values")
        out[n] = x
    return out


# ---- one (netlist, corner): every setting's DC and S21 ----------------------------------
def soa_warnings(log):
    """HBTs that the kit model's own SOA check names in ngspice's log of one run
    (lines 'Instance: q.x... Model: ... has exceeded Vce_max=1.6'), each once."""
    names = set()
    for line in read_text(log).split("\n"):
        m = re.match(r"Instance:\s+(\S+)\s.*\bexceeded\b", line)
        if m:
            names.add(m.group(1))
    return len(names)


class Corner:
    def __init__(self, design, netlist, corner, simdir, bench_items, freqs, z0):
        self.where = f"{netlist}/{corner}"
        cdir = simdir / netlist / corner
        if not cdir.is_dir():
            raise InputError(f"missing sim folder: {cdir}")
        k = int(number(bench_items["weight_points_between"], "bench weight_points_between"))
        vmin = number(bench_items["vctl_min_V"], "bench vctl_min_V")
        vmax = number(bench_items["vctl_max_V"], "bench vctl_max_V")
        folders = sorted(p for p in cdir.iterdir() if p.is_dir())
        settings = []
        for p in folders:
            m = re.fullmatch(r"(straight|crossed)_(\w+)", p.name)
            if not m:
                raise InputError(f"{p}: not a <select>_<weight> run folder")
            settings.append((m.group(1), m.group(2), p))
        for s in SELECTS:
            n = sum(1 for (sel, _w, _p) in settings if sel == s)
            if n != k + 2:
                raise InputError(f"{cdir}: {n} {s} settings, bench gives {k + 2}")
        self.dc = {}      # (select, weight) -> dict
        self.s21 = {}     # (select, weight) -> np.array complex over freqs
        self.ends = {}    # select -> (hi_weight, lo_weight)
        self.tail_error = None
        for sel, w, p in settings:
            bench = Bench(p / "deck.cir", design)
            op = read_op(p / "op.dat")

            def v(node, _op=op, _p=p):
                if node == "0":
                    return 0.0
                if node not in _op:
                    raise InputError(f"{_p}/op.dat: node {node} missing")
                return _op[node]

            vce, vbe, vbc = [], [], []
            for dev, c, b, e in bench.hbts:
                vce.append(v(c) - v(e))
                vbe.append(v(b) - v(e))
                vbc.append(v(b) - v(c))
            tail = 0.0
            for dev in bench.tail_mos:
                pat = re.compile(r"@[a-z]\.xdut\." + re.escape(dev) + r"\.[^\[\s]+\[ids\]")
                hits = [n for n in op if pat.fullmatch(n)]
                if len(hits) != 1:
                    # only the tail row depends on it: kept, raised by that row alone
                    if self.tail_error is None:
                        self.tail_error = InputError(
                            f"{p}/op.dat: {len(hits)} drain-current vectors of {dev}, a MOSFET on the "
                            f"tail node {bench.tail} (tail current not measured)")
                    tail = math.nan
                    break
                # PSP reports ids in its own (swapped) orientation, positive for a finger whose
                # named source is the tail: the magnitude is the current taken from the tail
                tail += abs(op[hits[0]])
            if bench.supply_vec not in op:
                raise InputError(f"{p}/op.dat: {bench.supply_vec} missing")
            self.dc[(sel, w)] = {
                "vce": np.array(vce), "vbe": np.array(vbe), "vbc": np.array(vbc), "tail": tail,
                # a source's branch current runs from its + node through it: the supply delivers -i
                "supply": -op[bench.supply_vec], "vctl": v(bench.vctl_node), "hbts": len(bench.hbts),
                "soa": soa_warnings(p / "run.log"),
            }
            self.s21[(sel, w)] = read_s2p(p, design, netlist, corner, sel, w, freqs, z0)
        counts = {d["hbts"] for d in self.dc.values()}
        if len(counts) != 1:
            raise InputError(f"{cdir}: HBT count differs between settings: {sorted(counts)}")
        tol = 1e-6
        for s in SELECTS:
            lo_end = [w for (sel, w), d in self.dc.items() if sel == s and abs(d["vctl"] - vmin) < tol]
            hi_end = [w for (sel, w), d in self.dc.items() if sel == s and abs(d["vctl"] - vmax) < tol]
            if len(lo_end) != 1 or len(hi_end) != 1:
                raise InputError(f"{cdir}: {s}: {len(lo_end)} settings at vctl {vmin} V and "
                                 f"{len(hi_end)} at {vmax} V, expected one each")
            a, b = lo_end[0], hi_end[0]
            # the highest weight: the control end with the larger gain (mean over the band)
            ga = np.mean(np.abs(self.s21[(s, a)]))
            gb = np.mean(np.abs(self.s21[(s, b)]))
            self.ends[s] = (a, b) if ga >= gb else (b, a)

    def gain(self, sel, w, i):
        return float(20.0 * np.log10(np.abs(self.s21[(sel, w)][i])))

    def phase(self, sel, w, i):
        return float(np.degrees(np.angle(self.s21[(sel, w)][i])))


def read_s2p(folder, design, netlist, corner, sel, w, freqs, z0):
    path = folder / f"{design}_{netlist}_{corner}_{sel}_{w}.s2p"
    if not path.is_file():
        raise InputError(f"missing Touchstone file: {path}")
    # the title line ngspice copies from the deck names the setting: a file in the wrong folder shows
    head = read_text(path)[:2000].lower()
    m = re.search(r"corner (\S+), select (\S+), weight (\S+)", head)
    if not m or m.groups() != (corner, sel, w):
        raise InputError(f"{path}: title does not name corner {corner}, select {sel}, weight {w}")
    return read_s21(path, freqs, z0)


# ---- the figures ---------------------------------------------------------------------------
def sim_figure(cn, row, term, freq_index):
    """Figure of a simulation row from one Corner; returns (value, window) (window for phases)."""
    i = freq_index
    hi = {s: cn.ends[s][0] for s in SELECTS}
    lo = {s: cn.ends[s][1] for s in SELECTS}
    if row == "slice_sense":
        if term not in SELECTS:
            raise InputError(f"slice_sense term {term!r} is not straight|crossed")
        low = -180.0 if term == "straight" else -90.0
        return wrap(cn.phase(term, hi[term], i), low), low
    if row == "slice_polarity_phase":
        d = cn.phase("crossed", hi["crossed"], i) - cn.phase("straight", hi["straight"], i) - 180.0
        return abs(wrap(d, -180.0)), None
    if row == "slice_polarity_gain":
        return abs(cn.gain("crossed", hi["crossed"], i) - cn.gain("straight", hi["straight"], i)), None
    if row == "slice_weight_range":
        return min(cn.gain(s, hi[s], i) - cn.gain(s, lo[s], i) for s in SELECTS), None
    if row == "slice_tail_constancy":
        if cn.tail_error is not None:
            raise cn.tail_error
        t = np.array([d["tail"] for d in cn.dc.values()])
        if np.min(t) <= 0:
            raise InputError(f"{cn.where}: non-positive tail current {np.min(t)}")
        return float(100.0 * (np.max(t) - np.min(t)) / np.min(t)), None
    if row in ("hbt_vce", "hbt_vbe", "hbt_vbc"):
        q = row[4:]
        return float(max(np.max(np.abs(d[q])) for d in cn.dc.values())), None
    if row == "supply_current":
        return float(max(d["supply"] for d in cn.dc.values()) * 1000.0), None
    if row == "hbt_soa_warnings":
        return float(sum(d["soa"] for d in cn.dc.values())), None
    raise InputError(f"no rule for row {row}")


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
def agrees(row, tcl, mine, window):
    atol, rtol = TOL[row]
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


def completeness(rows, freqs):
    """Every (row, netlist, corner) present carries every term and frequency once."""
    msgs = []
    groups = {}
    for r in rows:
        if r["id"] in SIM_ROWS:
            groups.setdefault((r["id"], r["netlist"], r["corner"]), set()).add((r["term"], r["freq_GHz"]))
    for (rid, n, c), have in sorted(groups.items()):
        terms = SELECTS if rid == "slice_sense" else ("-",)
        fs = freqs if rid in FREQ_ROWS else ("-",)
        want = {(t, f) for t in terms for f in fs}
        if have != want:
            msgs.append(f"{rid} {n} {c}: figures for {sorted(have)}, expected {sorted(want)}")
    return msgs


def fmt(v):
    return "-" if v is None else f"{v:.9g}"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("design")
    ap.add_argument("--results", help="folder of check.tsv (and of figures_xcheck.tsv written)")
    ap.add_argument("--sim", help="folder holding <netlist>/<corner>/<select>_<weight>/")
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
        bench_items = items_of(ROOT / "cells" / a.design / "bench.tsv")
        for k in ("weight_points_between", "vctl_min_V", "vctl_max_V"):
            if k not in bench_items:
                raise InputError(f"bench.tsv: item {k} missing")
    except InputError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1

    corners = {}     # (netlist, corner) -> Corner or InputError
    signoff = {}     # row -> value or InputError
    out, bad = [], []
    for msg in completeness(rows, freqs):
        bad.append(f"incomplete check.tsv: {msg}")

    for r in rows:
        rid, term, c, f, n, tcl = r["id"], r["term"], r["corner"], r["freq_GHz"], r["netlist"], r["fig"]
        tag = [rid, term, c, f, n]
        mine, window, why = None, None, ""
        try:
            if rid in TOOL_VERDICT_ROWS:
                out.append(tag + [fmt(tcl), "-", "-", "tool_verdict"])
                continue
            if rid in SIM_ROWS:
                if n not in NETLISTS:
                    raise InputError(f"netlist {n!r} of a simulation row")
                if rid in FREQ_ROWS:
                    if f not in freqs:
                        raise InputError(f"frequency {f} is not one of {freqs}")
                    fi = freqs.index(f)
                else:
                    if f != "-":
                        raise InputError(f"frequency {f} on a DC row")
                    fi = None
                if (n, c) not in corners:
                    try:
                        corners[(n, c)] = Corner(a.design, n, c, simdir, bench_items, freqs, z0)
                    except InputError as err:
                        corners[(n, c)] = err
                cn = corners[(n, c)]
                if isinstance(cn, InputError):
                    raise cn
                mine, window = sim_figure(cn, rid, term, fi)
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
        ok, d = agrees(rid, tcl, mine, window)
        out.append(tag + [fmt(tcl), fmt(mine), fmt(d), "agree" if ok else "DISAGREE"])
        if not ok:
            bad.append(f"{' '.join(tag)}: Tcl {tcl:.6g}, numpy {mine:.6g}, differ by {d:.3g} "
                       f"(tolerance {TOL[rid][0]:g} + {TOL[rid][1]:g} x |figure|)")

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
