"""iq_generator's figures for the cross-check scripts (crosscheck/xcheck.py, crosscheck/figures.py),
computed here with numpy from the raw files of its bench (cells/iq_generator/bench_ac.cir; run
folders build/iq_generator/sim/ac/<netlist>/<corner>/ and sim/mc/extracted/mcNN/), none of the
Tcl code.

The Tcl flow takes the I and Q transfers from ngspice's own 'let' vectors (ac.dat: si, sq). This
module takes the raw node voltages the same runs wrote (nodes.dat: v(i_p), v(i_n), v(q_p),
v(q_n) and the source v(vd)) and forms I = v(i_p) - v(i_n), Q = v(q_p) - v(q_n),
si = 2 I / vd, sq = 2 Q / vd itself. It also reads each run's deck and checks that its .lib
lines name the corner's sections of spec/corners.tsv (with _mismatch on cornerRES and cornerCAP
for a Monte Carlo run, which must carry its own 'setseed'), so a run made at the wrong corner
does not pass as the right one.

xcheck (crosscheck_run): every corner run's si and sq, gain (dB) and phase (deg) at every
  frequency, and the phase and amplitude balance formed from both.
figures (load_run, figure): iq_sense (phase(I) - phase(Q) folded into (-180, 180]),
  iq_phase_balance (abs of that minus 90 deg, folded), iq_amplitude_balance
  (abs(20 log |si| - 20 log |sq|)), iq_loss (20 log |si|, |sq|; terms i, q),
  mc_iq_phase_balance and mc_iq_amplitude_balance (the same at 19.0 GHz, one Monte Carlo run).
Tolerances: both paths read the same ngspice solution (nine digits); the Tcl figures are
written to 1e-6 dB and 1e-6 deg. Absolute 1e-5 (dB or deg) on every figure: a factor of 2 on
the smallest figure met (an amplitude balance of some 4e-4 dB) is 40 times that; a swapped sense
moves a phase by 180 deg, min for max over the corners moves the worst figure by 1e-3 or more.
The cross-check of the raw points (xcheck) uses 1e-4 dB and 1e-4 deg.
"""

import re

import numpy as np

from spice import InputError, read_complex, check_freqs
from tables import Tally, read_text, read_tsv, number, wrap

SETTING = ("-", "-")
HEADER = ["netlist", "corner", "select", "weight", "freq_GHz", "quantity", "value"]
MC_FREQ = "19.0"
XTOL_DB = 1e-4
XTOL_DEG = 1e-4

TOL = {
    "iq_sense": (1e-5, 0.0),
    "iq_phase_balance": (1e-5, 0.0),
    "iq_amplitude_balance": (1e-5, 0.0),
    "iq_loss": (1e-5, 0.0),
    "mc_iq_phase_balance": (1e-5, 0.0),
    "mc_iq_amplitude_balance": (1e-5, 0.0),
}
SIM_ROWS = tuple(TOL)
FREQ_ROWS = SIM_ROWS
PHASE_ROWS = ("iq_sense", "iq_phase_balance", "mc_iq_phase_balance")
MC_ROWS = ("mc_iq_phase_balance", "mc_iq_amplitude_balance")


def expected(row, freqs):
    """The (term, freq) items one run of a row carries on each netlist."""
    if row in MC_ROWS:
        return {("-", MC_FREQ)}
    terms = ("i", "q") if row == "iq_loss" else ("-",)
    return {(t, f) for t in terms for f in freqs}


def bench_of(row):
    """The bench a row is judged on (cells/iq_generator/benches.tsv): the Monte Carlo rows on mc
    (mc01..mcNN of the extracted netlist), the others on ac (one run per corner)."""
    return "mc" if row in MC_ROWS else "ac"


def fold(deg):
    return wrap(deg, -180.0)


class Run:
    """One run's transfers from its raw node voltages, the deck checked against its corner."""

    def __init__(self, root, design, netlist, run, simdir, freqs):
        mc = re.fullmatch(r"mc\d\d", run) is not None
        self.where = f"{netlist}/{run}"
        rdir = simdir / ("mc" if mc else "ac") / netlist / run
        if not rdir.is_dir():
            raise InputError(f"missing run folder: {rdir}")
        corner = "typ" if mc else run
        table = {r["corner"]: r for r in read_tsv(root / "spec" / "corners.tsv")}
        if corner not in table:
            raise InputError(f"run {run}: corner {corner} is not in spec/corners.tsv")
        deck = read_text(rdir / "deck.cir")
        for kind, lib in (("hbt", "cornerHBT.lib"), ("mos", "cornerMOSlv.lib"), ("res", "cornerRES.lib"),
                          ("cap", "cornerCAP.lib")):
            want = table[corner][kind] + ("_mismatch" if mc and kind in ("res", "cap") else "")
            got = re.findall(r"(?im)^\.lib\s+\S*" + re.escape(lib) + r"\s+(\S+)\s*$", deck)
            if got != [want]:
                raise InputError(f"{rdir}/deck.cir: {lib} sections {got}, run {run} needs [{want!r}]")
        seeds = re.findall(r"(?m)^setseed\s+(\d+)\s*$", deck)
        if mc and len(seeds) != 1:
            raise InputError(f"{rdir}/deck.cir: a Monte Carlo run needs one setseed line, found {len(seeds)}")
        if not mc and seeds:
            raise InputError(f"{rdir}/deck.cir: a corner run with a setseed line")
        path = rdir / "nodes.dat"
        f, v = read_complex(path, ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(vd)"])
        check_freqs(path, f, freqs)
        vd = np.array(v["v(vd)"])
        if np.any(vd == 0):
            raise InputError(f"{path}: source voltage zero")
        self.si = 2.0 * (np.array(v["v(i_p)"]) - np.array(v["v(i_n)"])) / vd
        self.sq = 2.0 * (np.array(v["v(q_p)"]) - np.array(v["v(q_n)"])) / vd
        if not (np.all(np.isfinite(self.si)) and np.all(np.isfinite(self.sq))):
            raise InputError(f"{path}: transfer not finite")
        self.freqs = list(freqs)

    def db(self, which, i):
        return float(20.0 * np.log10(np.abs((self.si if which == "i" else self.sq)[i])))

    def deg(self, which, i):
        return float(np.degrees(np.angle((self.si if which == "i" else self.sq)[i])))

    def iq_phase(self, i):
        # phase(I) - phase(Q) from the complex ratio: no unwrapping of two angles
        return fold(float(np.degrees(np.angle(self.si[i] / self.sq[i]))))

    def balance_deg(self, i):
        return abs(fold(self.iq_phase(i) - 90.0))

    def balance_db(self, i):
        return abs(float(20.0 * np.log10(np.abs(self.si[i] / self.sq[i]))))


def load_run(root, design, netlist, run, simdir, freqs, z0):
    return Run(root, design, netlist, run, simdir, freqs)


def figure(r, row, term, fi):
    """(value, window): window is the low end of a phase figure's fold (for the edge case)."""
    if row in MC_ROWS and r.freqs[fi] != MC_FREQ:
        raise InputError(f"{row} at {r.freqs[fi]} GHz: the Monte Carlo rows are judged at {MC_FREQ} GHz")
    if row == "iq_sense":
        return r.iq_phase(fi), -180.0
    if row in ("iq_phase_balance", "mc_iq_phase_balance"):
        return r.balance_deg(fi), None
    if row in ("iq_amplitude_balance", "mc_iq_amplitude_balance"):
        return r.balance_db(fi), None
    if row == "iq_loss":
        if term not in ("i", "q"):
            raise InputError(f"iq_loss term {term!r} is not i|q")
        return r.db(term, fi), None
    raise InputError(f"no rule for row {row}")


# ---- the cross-check of every transfer point (crosscheck/xcheck.py) -------------------------
def read_sim(path, netlist, corner, freqs):
    """Tcl figures {(quantity, freq): value} of one run's results file."""
    rows = read_tsv(path)
    got = {}
    for r in rows:
        for col in HEADER:
            if col not in r:
                raise InputError(f"{path}: column {col} missing")
        if r["netlist"] != netlist or r["corner"] != corner:
            raise InputError(f"{path}: row of {r['netlist']}/{r['corner']} in the file of {netlist}/{corner}")
        if (r["select"], r["weight"]) != SETTING:
            raise InputError(f"{path}: a setting {r['select']}/{r['weight']} the bench does not have")
        if r["quantity"] not in ("si_db", "si_deg", "sq_db", "sq_deg"):
            continue
        key = (r["quantity"], r["freq_GHz"])
        if r["freq_GHz"] not in freqs:
            raise InputError(f"{path}: frequency {r['freq_GHz']} is not one of {freqs}")
        if key in got:
            raise InputError(f"{path}: {key} twice")
        got[key] = number(r["value"], f"{path} {key}")
    want = {(q, f) for q in ("si_db", "si_deg", "sq_db", "sq_deg") for f in freqs}
    if set(got) != want:
        raise InputError(f"{path}: transfers missing: {sorted(want - set(got))}")
    return got


def crosscheck_run(design, netlist, corner, resdir, simdir, freqs, z0):
    """Measurement lines and (compared, messages) of one corner run."""
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent.parent
    tcl = read_sim(resdir / f"sim_{netlist}_{corner}.tsv", netlist, corner, freqs)
    r = Run(root, design, netlist, corner, simdir, freqs)
    t = Tally(6)
    compare = t.compare

    for i, f in enumerate(freqs):
        tag = (netlist, corner, "-", "-", f)
        for w in ("i", "q"):
            compare(tag, f"s{w}_db", r.db(w, i), tcl[(f"s{w}_db", f)], XTOL_DB, False)
            compare(tag, f"s{w}_deg", r.deg(w, i), tcl[(f"s{w}_deg", f)], XTOL_DEG, True)
        # the balance figures formed from both; a difference of two compared values may differ
        # by twice the tolerance
        tcl_ph = abs(fold(fold(tcl[("si_deg", f)] - tcl[("sq_deg", f)]) - 90.0))
        tcl_db = abs(tcl[("si_db", f)] - tcl[("sq_db", f)])
        compare(tag, "phase_balance_deg", r.balance_deg(i), tcl_ph, 2 * XTOL_DEG, False)
        compare(tag, "amplitude_balance_db", r.balance_db(i), tcl_db, 2 * XTOL_DB, False)
    return t.lines, t.compared, t.msgs
