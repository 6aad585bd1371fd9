"""vga_slice's figures for the cross-check scripts (crosscheck/xcheck.py, crosscheck/figures.py),
computed here with numpy and scikit-rf from the raw files of its bench (cells/vga_slice/bench_sp.cir,
one run folder per corner: build/vga_slice/sim/sp/<netlist>/<corner>/), none of the Tcl code.

xcheck (crosscheck_run): S21 gain (dB) and phase (deg) of every setting and frequency from the
  Touchstone files (.sp), compared with the Tcl figures of results/sim_<netlist>_<corner>.tsv (from
  the .ac data): gain within 0.05 dB and phase within 0.5 deg (circularly), tight enough to catch a
  factor of 2 (6 dB), a swapped sense (180 deg) and swapped weight ends; and the slice's polarity
  and weight-range figures, recomputed here from the complex S21 (the high end of each select the
  control end with the larger |S21|, so a hi/lo label wrong in both files shows) and compared with
  those formed from the Tcl figures as the check forms them (within twice the point tolerances).
figures (load_run, figure): every simulation row of the check recomputed:
    slice_sense (per term straight|crossed: phase of S21 at the highest weight,
      straight wrapped into (-180,180], crossed into (-90,270]), slice_polarity_phase,
    slice_polarity_gain, slice_weight_range (worse select: the least hi-lo range),
    slice_tail_constancy ((max-min)/min of the tail current, %, over every setting: the
      sum of |ids| of every MOSFET with its drain OR its source on the input HBTs' common
      emitter node; a layout's fingers alternate, so half may have their source there),
    hbt_vce / hbt_vbe / hbt_vbc (largest abs terminal voltage over every npn13G2 and every
      setting), hbt_vbc_forward (largest signed vb - vc: the most forward-biased junction),
    hbt_soa_warnings (HBTs named by the model's SOA check in the run's ngspice log, within
      each setting's stretch of it, added up), supply_current (largest current the supply
      source of the DUT's vcc port delivers, mA; not its magnitude, so a sign error shows).
  The deck's .include lines name the DUT netlists and its Xdut line maps the DUT's ports to
  bench nodes; the hierarchy is flattened here to the c/b/e nodes of every npn13G2. The weight
  ends are found here from the control voltage in op_<select>_<weight>.dat (bench.tsv's
  vctl_min_V / vctl_max_V) and the highest weight is the end with the larger |S21|, so a wrong
  hi/lo label in the Tcl flow shows up as a disagreement.
Tolerances (|tcl - numpy| <= atol + rtol*|numpy|), chosen from what separates the two paths: Tcl
uses ngspice's .ac data (9 digits), this module the .sp Touchstone file (7 digits); .ac and .sp
agree to every printed digit. Measured differences on the schematic slice were at most 3e-6 dB,
1e-5 deg, 5e-7 V, 0 on currents.
  S21 gain figures (dB)      atol 0.01 dB   (factor 2 in |S21|: 6 dB; 10log for 20log: half the dB figure)
  phase figures (deg)        atol 0.05 deg  (sense swap: 180 deg; factor 2 on a phase of some 20 deg: 20 deg)
  tail constancy (%)         rtol 1e-3, atol 1e-5 %  (figure about 0.2 %: factor 2 is +100 %;
                                             max-min over max instead of min: 0.1 %)
  HBT voltages (V)           atol 1e-4 V    (Tcl rounds each to 1 uV; least instead of largest
                                             differs by 100s of mV)
  supply current (mA)        rtol 1e-5, atol 1e-6 mA
"""

import math
from pathlib import Path
import re

import numpy as np

from spice import (InputError, read_op, log_by_setting, soa_flagged, spice_lines, positional,
                   subcircuits, flatten)
from tables import Tally, read_text, read_tsv, number, read_s21, wrap

BENCH = "sp"
SELECTS = ("straight", "crossed")
HEADER = ["netlist", "corner", "select", "weight", "freq_GHz", "quantity", "value"]
TOL_DB = 0.05
TOL_DEG = 0.5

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
    "hbt_vbc_forward": (1e-4, 0.0),
    "supply_current": (1e-6, 1e-5),
    "hbt_soa_warnings": (0.0, 0.0),
}
SIM_ROWS = ("slice_sense", "slice_polarity_phase", "slice_polarity_gain", "slice_weight_range",
            "slice_tail_constancy", "hbt_vce", "hbt_vbe", "hbt_vbc", "hbt_vbc_forward",
            "hbt_soa_warnings", "supply_current")
FREQ_ROWS = SIM_ROWS[:4]
# phase rows: the window their Tcl figure is wrapped into, per term (for the edge case)
PHASE_ROWS = ("slice_sense", "slice_polarity_phase")


def expected(row, freqs):
    """The (term, freq) items one run of a row carries on each netlist."""
    terms = SELECTS if row == "slice_sense" else ("-",)
    fs = freqs if row in FREQ_ROWS else ("-",)
    return {(t, f) for t in terms for f in fs}


def bench_of(row):
    """The bench a row is judged on (cells/vga_slice/benches.tsv): every row, the sp bench."""
    return BENCH


def load_run(root, design, netlist, run, simdir, freqs, z0):
    items = {r["item"]: r["value"] for r in read_tsv(root / "cells" / design / "bench.tsv")}
    for k in ("weight_points_between", "vctl_min_V", "vctl_max_V"):
        if k not in items:
            raise InputError(f"bench.tsv: item {k} missing")
    return Corner(design, netlist, run, simdir, items, freqs, z0)


def figure(cn, row, term, fi):
    return sim_figure(cn, row, term, fi)


class Bench:
    """What one deck.cir says: DUT devices on bench nodes, port map, supply source."""

    def __init__(self, deck_path, design):
        deck = read_text(deck_path)
        # the netlist part only: the .control section's commands are not elements
        deck = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", "", deck)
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


# ---- one (netlist, corner): every setting's DC and S21 ----------------------------------
class Corner:
    def __init__(self, design, netlist, corner, simdir, bench_items, freqs, z0):
        self.where = f"{netlist}/{corner}"
        cdir = simdir / BENCH / netlist / corner
        if not cdir.is_dir():
            raise InputError(f"missing sim folder: {cdir}")
        k = int(number(bench_items["weight_points_between"], "bench weight_points_between"))
        vmin = number(bench_items["vctl_min_V"], "bench vctl_min_V")
        vmax = number(bench_items["vctl_max_V"], "bench vctl_max_V")
        settings = []
        for p in sorted(cdir.glob("op_*.dat")):
            m = re.fullmatch(r"op_(straight|crossed)_(\w+)\.dat", p.name)
            if not m:
                raise InputError(f"{p}: not an op_<select>_<weight>.dat file")
            settings.append((m.group(1), m.group(2)))
        for s in SELECTS:
            n = sum(1 for (sel, _w) in settings if sel == s)
            if n != k + 2:
                raise InputError(f"{cdir}: {n} {s} settings, bench gives {k + 2}")
        bench = Bench(cdir / "deck.cir", design)
        bylog = log_by_setting(cdir / "run.log")
        self.dc = {}      # (select, weight) -> dict
        self.s21 = {}     # (select, weight) -> np.array complex over freqs
        self.ends = {}    # select -> (hi_weight, lo_weight)
        self.tail_error = None
        for sel, w in settings:
            op = read_op(cdir / f"op_{sel}_{w}.dat")

            def v(node, _op=op, _p=cdir / f"op_{sel}_{w}.dat"):
                if node == "0":
                    return 0.0
                if node not in _op:
                    raise InputError(f"{_p}: node {node} missing")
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
                            f"{cdir}/op_{sel}_{w}.dat: {len(hits)} drain-current vectors of {dev}, a MOSFET on the "
                            f"tail node {bench.tail} (tail current not measured)")
                    tail = math.nan
                    break
                # PSP reports ids in its own (swapped) orientation, positive for a finger whose
                # named source is the tail: the magnitude is the current taken from the tail
                tail += abs(op[hits[0]])
            if bench.supply_vec not in op:
                raise InputError(f"{cdir}/op_{sel}_{w}.dat: {bench.supply_vec} missing")
            if f"{sel}_{w}" not in bylog:
                raise InputError(f"{cdir}/run.log: no 'SETTING {sel}_{w}' line")
            self.dc[(sel, w)] = {
                "vce": np.array(vce), "vbe": np.array(vbe), "vbc": np.array(vbc), "tail": tail,
                # a source's branch current runs from its + node through it: the supply delivers -i
                "supply": -op[bench.supply_vec], "vctl": v(bench.vctl_node), "hbts": len(bench.hbts),
                "soa": soa_flagged(bylog[f"{sel}_{w}"]),
            }
            self.s21[(sel, w)] = read_s2p(cdir, design, netlist, corner, sel, w, freqs, z0)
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


def read_s2p(cdir, design, netlist, corner, sel, w, freqs, z0):
    path = cdir / f"{design}_{netlist}_{corner}_{sel}_{w}.s2p"
    if not path.is_file():
        raise InputError(f"missing Touchstone file: {path}")
    # the title line ngspice copies from the deck names the cell and its bench: a file of
    # another cell's or bench's run shows
    head = read_text(path)[:2000].lower()
    if f"{design} bench {BENCH}".lower() not in head:
        raise InputError(f"{path}: title does not name {design} bench {BENCH}")
    return read_s21(path, freqs, z0)


# ---- the figures ------------------------------------------------------------------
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
    if row == "hbt_vbc_forward":
        # forward bias: base above collector, the most positive vb - vc (signed, not abs)
        return float(max(np.max(d["vbc"]) for d in cn.dc.values())), None
    if row == "supply_current":
        return float(max(d["supply"] for d in cn.dc.values()) * 1000.0), None
    if row == "hbt_soa_warnings":
        return float(sum(d["soa"] for d in cn.dc.values())), None
    raise InputError(f"no rule for row {row}")


# ---- the cross-check of every S21 point (crosscheck/xcheck.py) ---------------------------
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


def gain_db(s):
    return float(20.0 * np.log10(np.abs(s)))


def phase_deg(s):
    p = float(np.degrees(np.angle(s)))
    return p + 360.0 if p <= -180.0 else p


def s2p_path(simdir, design, netlist, corner, select, weight):
    return simdir / BENCH / netlist / corner / f"{design}_{netlist}_{corner}_{select}_{weight}.s2p"


def wrap180(d):
    """Angle difference folded into (-180, 180]."""
    return wrap(d, -180.0)


def slice_figures(src, f):
    """Polarity and weight-range figures at one frequency, formed from the Tcl figures
    {(select, weight, f): (db, deg)} as the check's rows form them (cells/vga_slice/rows.tcl):
    the settings labelled hi and lo."""
    st, cr = src[("straight", "hi", f)], src[("crossed", "hi", f)]
    return {
        "polarity_phase_deg": abs(wrap180(cr[1] - st[1] - 180.0)),
        "polarity_gain_db": abs(cr[0] - st[0]),
        # the worse select, as the row is judged
        "weight_range_db": min(src[(s, "hi", f)][0] - src[(s, "lo", f)][0] for s in SELECTS),
    }


def slice_figures_numpy(s21, i):
    """The same figures at frequency index i, computed here from the complex S21 of the
    Touchstone files {(select, weight): array over the frequencies}, none of the labels
    trusted: of the two control ends (the files labelled hi and lo) the high end is the one
    with the larger |S21| over the band; phases from the ratio of the complex S21, gains
    from the ratio of magnitudes. A wrong figure formed from the Tcl numbers, or a wrong
    hi/lo label in both files, disagrees with these."""
    hi, lo = {}, {}
    for s in SELECTS:
        a, b = s21[(s, "hi")], s21[(s, "lo")]
        if np.mean(np.abs(a)) >= np.mean(np.abs(b)):
            hi[s], lo[s] = a[i], b[i]
        else:
            hi[s], lo[s] = b[i], a[i]
    ratio = hi["crossed"] / hi["straight"]
    return {
        "polarity_phase_deg": abs(wrap180(float(np.degrees(np.angle(ratio))) - 180.0)),
        "polarity_gain_db": abs(float(20.0 * np.log10(np.abs(ratio)))),
        # the worse select: the least range of the two
        "weight_range_db": float(min(20.0 * np.log10(np.abs(hi[s]) / np.abs(lo[s])) for s in SELECTS)),
    }


def crosscheck_run(design, netlist, corner, resdir, simdir, freqs, z0):
    """Measurement lines and (compared, disagreements, messages) of one corner."""
    path = resdir / f"sim_{netlist}_{corner}.tsv"
    tcl = read_sim(path, netlist, corner, freqs)
    settings = settings_of(tcl, freqs, path)
    # S21 of every setting's Touchstone file: (select, weight) -> array over freqs
    s21 = {(s, w): read_s21(s2p_path(simdir, design, netlist, corner, s, w), freqs, z0)
           for s, w in settings}

    t = Tally(4)
    compare = t.compare

    for s, w in settings:
        for i, f in enumerate(freqs):
            tag = (netlist, corner, s, w, f)
            compare(tag, "s21_db", gain_db(s21[(s, w)][i]), tcl[(s, w, f)][0], TOL_DB, False)
            compare(tag, "s21_deg", phase_deg(s21[(s, w)][i]), tcl[(s, w, f)][1], TOL_DEG, True)

    # The slice's figures: recomputed here from the complex S21 (slice_figures_numpy), and
    # formed from the Tcl numbers as the check forms them (slice_figures); a figure formed of
    # two compared values may differ by twice the tolerance.
    for i, f in enumerate(freqs):
        tag = (netlist, corner, "-", "-", f)
        fig_py, fig_tcl = slice_figures_numpy(s21, i), slice_figures(tcl, f)
        for q, tol in (("polarity_phase_deg", 2 * TOL_DEG), ("polarity_gain_db", 2 * TOL_DB),
                       ("weight_range_db", 2 * TOL_DB)):
            compare(tag, q, fig_py[q], fig_tcl[q], tol, False)
    return t.lines, t.compared, t.msgs
