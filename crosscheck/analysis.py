"""The hand analysis's figures recomputed with numpy and scikit-rf, apart from the Tcl code.

    build/venv-xcheck/bin/python crosscheck/analysis.py [--dir build/analysis]

Reads what the analysis sections wrote under --dir and recomputes it here, in numpy, from the
definitions (tests/fixtures/specification/conditions.tsv) and the reference's equations; it
imports and calls none of the Tcl code (flow/lib/metrics.tcl, analysis/*.tcl).

Items (written to <dir>/results/crosscheck.tsv, header `item  status  note`):
  rms_numpy_skrf      branch_search/touchstone/<iq>/<corner>/core_behav_<iq>_<corner>_sNN.s2p read by
                      scikit-rf: RMS phase and gain error, the states judgement (verdict, least and
                      largest step), the mean gain, for every iq x corner x frequency, against
                      branch_search/results.tsv.
  code_table_numpy    (a) the Tcl code table (code_table.tsv) put through this file's own model of the
                      behavioural core with tables_<corner>.tsv and iq_<iq>.tsv: every state's S21
                      against the Touchstone files, and the figures against results.tsv;
                      (b) a separate numpy search at typ, 19.0 GHz, ideal I/Q (method below): its RMS
                      figures against the Tcl search's (results.tsv, ideal typ 19.0).
  constellation_numpy constellation/points_<mode>.tsv recomputed point by point, and the section's
                      figures (distinct points, largest |out|, largest phase gap).
  marchand_numpy      marchand/figures.tsv (ls_pH, k, cs_fF, cc_fF) from the reference's equations
                      (1)-(7), Z0 = Zl = 50 ohm, 19 GHz.

Tolerances (absolute unless said; tight enough that a factor of 2 in a gain, a swapped sense of
rotation or a min taken for a max shows, and loose enough for the files' printed digits):
  RMS phase, least/largest step   0.01 deg          RMS gain, mean gain   0.001 dB
  state verdict                   equal text        S21 per state         1e-4 relative (+1e-12)
  numpy search against the Tcl search: RMS phase within 0.05 deg, RMS gain within 0.02 dB, mean
  gain within 0.05 dB (the two searches need not find the same codes; both minimise the same
  per-state cost around one target amplitude, so a factor 2 in the amplitude is 6 dB)
  constellation points            1e-6              constellation figures 1e-4 (gap, |out|), counts equal
  Marchand values                 1e-6 relative

Every disagreement prints one line `DISAGREE <item> <where>: <what>` on stdout, the item's status
is FAIL and the exit code 1. A missing, empty, garbled or non-finite input is an error: a message on
stderr, exit 1 and no crosscheck.tsv (a stale one is deleted first).
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf

from tables import InputError, number as num, read_s21 as read_s21_z0, read_tsv as read_tsv_any

ROOT = Path(__file__).resolve().parent.parent
IQS = ("ideal", "polyphase")
SELECTS = ("straight", "crossed")

TOL_PHASE_DEG = 0.01
TOL_GAIN_DB = 0.001
TOL_S21_REL = 1e-4
TOL_SEARCH_PHASE_DEG = 0.05
TOL_SEARCH_GAIN_DB = 0.02
TOL_SEARCH_MEAN_DB = 0.05
TOL_POINT = 1e-6
TOL_CONST_FIG = 1e-4
TOL_MARCHAND_REL = 1e-6

# the separate search's settings (the API's definitions: the target amplitude is this fraction of
# the largest amplitude reachable at every target angle)
AMP_FRACTION = 0.9
SEARCH_WINDOW = 16
BAND = 0.05


# ------------------------------------------------------------------ readers (crosscheck/tables.py)

def read_tsv(path, header):
    """tables.read_tsv with the header required and at least one row."""
    rows = read_tsv_any(path, header)
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def integer(text, where):
    try:
        return int(text)
    except (TypeError, ValueError) as err:
        raise InputError(f"{where}: not an integer: {text!r}") from err


def spec_conditions():
    """Frequencies (GHz), corners, step and count from spec/operating.tsv and spec/corners.tsv."""
    items = {r["item"]: r["value"] for r in read_tsv(ROOT / "spec" / "operating.tsv", ["item", "value"])}
    for k in ("frequencies_GHz", "phase_step_deg", "state_count"):
        if k not in items:
            raise InputError(f"spec/operating.tsv: no {k}")
    freqs = [num(x, "spec frequencies_GHz") for x in items["frequencies_GHz"].split()]
    corners = [r["corner"] for r in read_tsv(ROOT / "spec" / "corners.tsv", ["corner", "hbt", "mos", "res", "cap"])]
    return freqs, corners, num(items["phase_step_deg"], "spec phase_step_deg"), integer(items["state_count"], "spec state_count")


def fkey(f):
    return f"{f:.4f}"


# ------------------------------------------------------------------ figures (definitions)

def wrap180(deg):
    """Angles into (-180, 180]."""
    x = np.mod(np.asarray(deg, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(x <= -180.0, x + 360.0, x)


def figures(s21, step, count):
    """RMS phase and gain error, states judgement and mean gain of a vector of complex gains."""
    s21 = np.asarray(s21, dtype=complex)
    if s21.size == 0 or not np.all(np.isfinite(s21)):
        raise InputError("no states or a non-finite S21")
    if np.any(np.abs(s21) == 0.0):
        raise InputError("a state of zero gain has no phase")
    ph = np.degrees(np.angle(s21))
    d = ph - step * np.arange(s21.size)
    res = np.abs(np.mean(np.exp(1j * np.radians(d))))
    if res < 1e-9:
        raise InputError("the phases cancel: no circular mean")
    p0 = np.degrees(np.angle(np.sum(np.exp(1j * np.radians(d)))))
    e = wrap180(d - p0)
    g = 20.0 * np.log10(np.abs(s21))
    steps = wrap180(np.roll(ph, -1) - ph)
    smin, smax = float(np.min(steps)), float(np.max(steps))
    ok = s21.size == count and smin > 0.0 and smax < 2.0 * step
    return {
        "rms_phase_deg": float(np.sqrt(np.mean(e ** 2))),
        "rms_gain_dB": float(np.sqrt(np.mean((g - g.mean()) ** 2))),
        "states_verdict": "pass" if ok else "FAIL",
        "min_step_deg": smin,
        "max_step_deg": smax,
        "mean_gain_dB": float(g.mean()),
    }


FIG_TOL = {"rms_phase_deg": TOL_PHASE_DEG, "rms_gain_dB": TOL_GAIN_DB, "min_step_deg": TOL_PHASE_DEG,
           "max_step_deg": TOL_PHASE_DEG, "mean_gain_dB": TOL_GAIN_DB}


def compare_figures(item, where, mine, theirs, out):
    """Append one disagreement per figure outside its tolerance."""
    n = 0
    for k, tol in FIG_TOL.items():
        if not abs(mine[k] - theirs[k]) <= tol:
            out.append((item, where, f"{k} numpy {mine[k]:.6f}, results.tsv {theirs[k]:.6f} (tolerance {tol})"))
            n += 1
    if mine["states_verdict"] != theirs["states_verdict"]:
        out.append((item, where, f"states_verdict numpy {mine['states_verdict']}, results.tsv {theirs['states_verdict']}"))
        n += 1
    return n


# ------------------------------------------------------------------ branch-search files

def read_results(bdir, freqs, corners):
    rows = read_tsv(bdir / "results.tsv", ["iq", "corner", "freq_GHz", "rms_phase_deg", "rms_gain_dB",
                                           "states_verdict", "min_step_deg", "max_step_deg", "mean_gain_dB"])
    res = {}
    for n, r in enumerate(rows, 1):
        where = f"results.tsv row {n}"
        key = (r["iq"], r["corner"], fkey(num(r["freq_GHz"], where)))
        if key in res:
            raise InputError(f"{where}: {key} given twice")
        d = {k: num(r[k], f"{where} {k}") for k in FIG_TOL}
        if r["states_verdict"] not in ("pass", "FAIL"):
            raise InputError(f"{where}: states_verdict {r['states_verdict']!r}")
        d["states_verdict"] = r["states_verdict"]
        res[key] = d
    for iq in IQS:
        for c in corners:
            for f in freqs:
                if (iq, c, fkey(f)) not in res:
                    raise InputError(f"results.tsv: no row for {iq} {c} {f} GHz (missing corner or frequency)")
    return res


def read_tables(bdir, corner, freqs):
    """tables_<corner>.tsv -> {freq key: {select: complex array over codes 0..N-1}}."""
    path = bdir / f"tables_{corner}.tsv"
    rows = read_tsv(path, ["select", "code", "freq_GHz", "re", "im"])
    data = {}
    for n, r in enumerate(rows, 1):
        where = f"{path.name} row {n}"
        if r["select"] not in SELECTS:
            raise InputError(f"{where}: select {r['select']!r}")
        code = integer(r["code"], where)
        key = (fkey(num(r["freq_GHz"], where)), r["select"])
        cell = data.setdefault(key, {})
        if code in cell:
            raise InputError(f"{where}: code {code} given twice")
        cell[code] = complex(num(r["re"], f"{where} re"), num(r["im"], f"{where} im"))
    out, size = {}, None
    for f in freqs:
        out[fkey(f)] = {}
        for s in SELECTS:
            cell = data.get((fkey(f), s))
            if not cell:
                raise InputError(f"{path.name}: no {s} table at {f} GHz")
            n = len(cell)
            if sorted(cell) != list(range(n)):
                raise InputError(f"{path.name}: {s} at {f} GHz: codes are not 0..{n - 1} (truncated?)")
            if size is None:
                size = n
            if n != size:
                raise InputError(f"{path.name}: {s} at {f} GHz has {n} codes, another table {size} (truncated?)")
            out[fkey(f)][s] = np.array([cell[c] for c in range(n)])
    return out


def read_iq(bdir, iq, freqs, corners):
    path = bdir / f"iq_{iq}.tsv"
    rows = read_tsv(path, ["corner", "freq_GHz", "i_re", "i_im", "q_re", "q_im"])
    out = {}
    for n, r in enumerate(rows, 1):
        where = f"{path.name} row {n}"
        key = (r["corner"], fkey(num(r["freq_GHz"], where)))
        out[key] = (complex(num(r["i_re"], where), num(r["i_im"], where)),
                    complex(num(r["q_re"], where), num(r["q_im"], where)))
    for c in corners:
        for f in freqs:
            if (c, fkey(f)) not in out:
                raise InputError(f"{path.name}: no row for {c} {f} GHz (missing corner or frequency)")
    return out


def read_code_table(bdir, count):
    rows = read_tsv(bdir / "code_table.tsv", ["state", "sel_i", "sel_q", "code_ip", "code_in", "code_qp", "code_qn"])
    states = {}
    for n, r in enumerate(rows, 1):
        where = f"code_table.tsv row {n}"
        s = integer(r["state"], where)
        if s in states:
            raise InputError(f"{where}: state {s} given twice")
        for k in ("sel_i", "sel_q"):
            if r[k] not in SELECTS:
                raise InputError(f"{where}: {k} {r[k]!r}")
        states[s] = (r["sel_i"], r["sel_q"], [integer(r[k], where) for k in ("code_ip", "code_in", "code_qp", "code_qn")])
    if sorted(states) != list(range(count)):
        raise InputError(f"code_table.tsv: states are not 0..{count - 1} ({len(states)} given)")
    return [states[i] for i in range(count)]


def core_gain(tab, i, q, state):
    """This file's model of the behavioural core: the four VGAs take one slice's table; a pair's
    select picks that select's table for both its branches; the inverted inputs of the I-/Q- VGAs
    and the output subtraction cancel, so the two branches of a pair add:
        out = i (T[sel_i][c_ip] + T[sel_i][c_in]) + q (T[sel_q][c_qp] + T[sel_q][c_qn])"""
    si, sq, (a, b, c, d) = state
    n = len(tab[si])
    for x in (a, b, c, d):
        if not 0 <= x < n:
            raise InputError(f"code {x} outside the table's 0..{n - 1}")
    return i * (tab[si][a] + tab[si][b]) + q * (tab[sq][c] + tab[sq][d])


def read_s21(path, freqs):
    """S21 at the given frequencies from one Touchstone file (reference impedance 100 ohm)."""
    return read_s21_z0(path, freqs, 100.0)


# ------------------------------------------------------------------ the separate numpy search

def numpy_search(tab, i, q, count, step):
    """Code table by a vectorised search over pair sums (a method of its own, not the Tcl one).

    All four VGAs use the one slice's table T (per select). The I pair reaches the sums
    i (T[a] + T[b]) over all code pairs a <= b, the Q pair q (T[c] + T[d]). Targets follow the API:
    A exp(j (p0 + k step)), p0 the phase of the I pair's full-scale sum (straight select, both codes
    at the table's largest |T|), A = AMP_FRACTION times the least, over the target directions, of
    the distance to the edge of the parallelogram spanned by the full-scale I and Q sums of the
    quadrant holding the direction. With alpha, beta a sum's coordinates on the basis of the
    full-scale I and Q sums of a select pair: per state and select pair, every Q-pair sum (whose beta
    lies within BAND plus the largest |beta| of any I sum of the target's) is tried with the
    2*SEARCH_WINDOW+1 I-pair sums whose alpha lies nearest the one the target leaves (I sums sorted
    by alpha), and, the other way round, every I-pair sum (alpha within the band) with the nearest
    Q-pair sums by beta; the least |ln(out/target)|^2 over all wins. Returns (states, A, p0)."""
    n = len(tab["straight"])
    a_idx, b_idx = np.triu_indices(n)
    full = {s: int(np.argmax(np.abs(tab[s]))) for s in SELECTS}
    u = {s: i * 2.0 * tab[s][full[s]] for s in SELECTS}
    v = {s: q * 2.0 * tab[s][full[s]] for s in SELECTS}
    pairs = {s: tab[s][a_idx] + tab[s][b_idx] for s in SELECTS}
    p0 = math.degrees(np.angle(u["straight"]))
    combos = [(si, sq) for si in SELECTS for sq in SELECTS]

    def coords(z, si, sq):
        m = np.array([[u[si].real, v[sq].real], [u[si].imag, v[sq].imag]])
        det = np.linalg.det(m)
        if abs(det) < 1e-300:
            return None
        z = np.asarray(z, dtype=complex)
        al = (z.real * m[1, 1] - z.imag * m[0, 1]) / det
        be = (m[0, 0] * z.imag - m[1, 0] * z.real) / det
        return al, be

    thetas = np.radians(p0 + step * np.arange(count))
    reach = []
    for th in thetas:
        best = None
        for si, sq in combos:
            c = coords(np.exp(1j * th), si, sq)
            if c is None:
                continue
            al, be = float(c[0]), float(c[1])
            if al < -1e-9 or be < -1e-9:
                continue
            r = 1.0 / max(al, be)
            best = r if best is None or r > best else best
        if best is None:
            raise InputError(f"numpy search: no quadrant holds the direction {math.degrees(th):.3f} deg")
        reach.append(best)
    amp = AMP_FRACTION * min(reach)

    def windowed(key_sorted, order, need, base, others, t):
        """For each of `others`, the best of the sums `base` (sorted by `key_sorted`) near `need`."""
        pos = np.searchsorted(key_sorted, need)
        off = np.arange(-SEARCH_WINDOW, SEARCH_WINDOW + 1)
        idx = np.clip(pos[:, None] + off[None, :], 0, len(key_sorted) - 1)
        cand = order[idx]
        out = base[cand] + others[:, None]
        with np.errstate(divide="ignore", invalid="ignore"):
            cost = np.abs(np.log(out / t)) ** 2
        cost = np.where(np.isfinite(cost), cost, np.inf)
        flat = int(np.argmin(cost))
        r, c = divmod(flat, cost.shape[1])
        return float(cost[r, c]), r, int(cand[r, c])

    states = []
    for th in thetas:
        t = amp * np.exp(1j * th)
        best = None
        for si, sq in combos:
            if coords(t, si, sq) is None:
                continue
            isum = i * pairs[si]
            qsum = q * pairs[sq]
            al_i, _ = coords(isum, si, sq)
            _, be_q = coords(qsum, si, sq)
            al_t, be_t = coords(t, si, sq)
            al_q, _ = coords(qsum, si, sq)
            _, be_i = coords(isum, si, sq)
            oi = np.argsort(al_i, kind="stable")
            oq = np.argsort(be_q, kind="stable")
            # every Q sum with the I sums nearest along u; every I sum with the Q sums nearest along v.
            # Only sums that can take part: a Q sum's beta lies within BAND (of full scale) plus the
            # largest |beta| of an I sum from the target's beta (the I sum covers the rest), and the
            # same for an I sum's alpha.
            qs = np.nonzero(np.abs(be_q - be_t) <= np.max(np.abs(be_i)) + BAND)[0]
            ks = np.nonzero(np.abs(al_i - al_t) <= np.max(np.abs(al_q)) + BAND)[0]
            cand = []
            if qs.size:
                c1, r, ci = windowed(al_i[oi], oi, al_t - al_q[qs], isum, qsum[qs], t)
                cand.append((c1, ci, int(qs[r])))
            if ks.size:
                c2, r, cq = windowed(be_q[oq], oq, be_t - be_i[ks], qsum, isum[ks], t)
                cand.append((c2, int(ks[r]), cq))
            for cost, ip, qp in cand:
                if best is None or cost < best[0]:
                    best = (cost, si, sq, [int(a_idx[ip]), int(b_idx[ip]), int(a_idx[qp]), int(b_idx[qp])])
        if best is None:
            raise InputError("numpy search: no select pair for a state")
        states.append((best[1], best[2], best[3]))
    return states, amp, p0


def state_cost(tab, i, q, states, amp, p0, step):
    total = 0.0
    for k, st in enumerate(states):
        t = amp * np.exp(1j * math.radians(p0 + k * step))
        total += abs(np.log(core_gain(tab, i, q, st) / t)) ** 2
    return total


# ------------------------------------------------------------------ constellation

def constellation(mode):
    g = [k / 5.0 for k in range(6)]
    quads = [("1", 1, 1), ("2", -1, 1), ("3", -1, -1), ("4", 1, -1)] if mode == "subtractor" else [("-", 0, 0)]
    pts = []
    for q, si, sq in quads:
        for a in g:
            for b in g:
                for c in g:
                    for d in g:
                        z = complex(a - b, c - d) if mode == "adder" else complex(si * (a + b), sq * (c + d))
                        pts.append((q, a, b, c, d, z))
    return pts


def constellation_figures(pts):
    zs = np.array([p[5] for p in pts])
    keys = {(round(z.real, 9), round(z.imag, 9)) for z in zs}
    ph = np.mod(np.degrees(np.angle(np.array([complex(*k) for k in keys if math.hypot(*k) > 1e-9]))), 360.0)
    ph = np.unique(np.round(ph, 9))
    gaps = np.diff(np.concatenate([ph, [ph[0] + 360.0]]))
    return {"points": len(keys), "max_abs": float(np.max(np.abs(zs))), "gap": float(np.max(gaps))}


def check_constellation(adir, out):
    cdir = adir / "constellation"
    n = 0
    figs = {r["name"]: r["value"] for r in read_tsv(cdir / "figures.tsv", ["name", "value", "unit", "note"])}
    for mode in ("subtractor", "adder"):
        path = cdir / f"points_{mode}.tsv"
        rows = read_tsv(path, ["quadrant", "gip", "gin", "gqp", "gqn", "re", "im"])
        mine = constellation(mode)
        if len(rows) != len(mine):
            out.append(("constellation_numpy", mode, f"{len(rows)} points in {path.name}, numpy {len(mine)}"))
            n += 1
            continue
        bad = 0
        for k, (r, m) in enumerate(zip(rows, mine), 1):
            where = f"{path.name} row {k}"
            vals = [num(r[x], where) for x in ("gip", "gin", "gqp", "gqn", "re", "im")]
            want = list(m[1:5]) + [m[5].real, m[5].imag]
            if r["quadrant"] != m[0] or any(not abs(x - y) <= TOL_POINT for x, y in zip(vals, want)):
                if bad < 3:
                    out.append(("constellation_numpy", f"{mode} point {k}",
                                f"file {r['quadrant']} {' '.join(r[x] for x in ('gip', 'gin', 'gqp', 'gqn', 're', 'im'))},"
                                f" numpy {m[0]} {' '.join(f'{x:.6f}' for x in want)}"))
                bad += 1
        if bad > 3:
            out.append(("constellation_numpy", mode, f"{bad} points differ in all"))
        n += bad
        f = constellation_figures(mine)
        for name, key, tol in ((f"points_{mode}", "points", 0), (f"max_abs_{mode}", "max_abs", TOL_CONST_FIG),
                               (f"largest_phase_gap_{mode}_deg", "gap", TOL_CONST_FIG)):
            if name not in figs:
                raise InputError(f"constellation/figures.tsv: no figure {name}")
            v = num(figs[name], f"constellation figure {name}")
            if not abs(v - f[key]) <= tol:
                out.append(("constellation_numpy", name, f"figures.tsv {v}, numpy {f[key]:.6f} (tolerance {tol})"))
                n += 1
    return n, "points_subtractor.tsv, points_adder.tsv and the six figures recomputed"


# ------------------------------------------------------------------ Marchand

def marchand(z0=50.0, zl=50.0, f=19e9):
    w = 2.0 * math.pi * f
    c = 1.0 / math.sqrt(2.0 * zl / z0 + 1.0)        # (7)
    zoo = z0 * math.sqrt((1.0 - c) / (1.0 + c))      # (5)
    zoe = z0 * z0 / zoo                              # (6)
    ls = (zoe + zoo) / (2.0 * w)                     # (1)
    k = (zoe - zoo) / (2.0 * w * ls)                 # (2)
    cs = 1.0 / (w * zoe)                             # (3)
    cc = 1.0 / (2.0 * w * zoo) - 0.5 * cs            # (4)
    return {"ls_pH": ls * 1e12, "k": k, "cs_fF": cs * 1e15, "cc_fF": cc * 1e15}


def check_marchand(adir, out):
    figs = {r["name"]: r["value"] for r in read_tsv(adir / "marchand" / "figures.tsv", ["name", "value", "unit", "note"])}
    mine = marchand()
    n = 0
    for name, v in mine.items():
        if name not in figs:
            raise InputError(f"marchand/figures.tsv: no figure {name}")
        x = num(figs[name], f"marchand figure {name}")
        if not abs(x - v) <= TOL_MARCHAND_REL * abs(v):
            out.append(("marchand_numpy", name, f"figures.tsv {x}, numpy {v:.9g} (tolerance 1e-6 relative)"))
            n += 1
    note = ", ".join(f"{k} {v:.6g}" for k, v in mine.items())
    return n, f"equations (1)-(7), Z0 = Zl = 50 ohm, 19 GHz: {note}"


# ------------------------------------------------------------------ branch search checks

def check_branch(adir, out):
    bdir = adir / "branch_search"
    freqs, corners, step, count = spec_conditions()
    results = read_results(bdir, freqs, corners)
    tables = {c: read_tables(bdir, c, freqs) for c in corners}
    iqs = {iq: read_iq(bdir, iq, freqs, corners) for iq in IQS}
    code_table = read_code_table(bdir, count)

    n_rms = n_tab = 0
    worst_s21 = 0.0
    for iq in IQS:
        for c in corners:
            tdir = bdir / "touchstone" / iq / c
            s21 = np.array([read_s21(tdir / f"core_behav_{iq}_{c}_s{k:02d}.s2p", freqs) for k in range(count)])
            for j, f in enumerate(freqs):
                where = f"{iq} {c} {f:.1f} GHz"
                theirs = results[(iq, c, fkey(f))]
                n_rms += compare_figures("rms_numpy_skrf", where, figures(s21[:, j], step, count), theirs, out)
                # the Tcl code table through this file's core model
                i, q = iqs[iq][(c, fkey(f))]
                tab = tables[c][fkey(f)]
                model = np.array([core_gain(tab, i, q, st) for st in code_table])
                rel = np.abs(model - s21[:, j]) / (np.abs(model) + 1e-12)
                k = int(np.argmax(rel))
                worst_s21 = max(worst_s21, float(rel[k]))
                if not rel[k] <= TOL_S21_REL:
                    out.append(("code_table_numpy", f"{where} state {k}",
                                f"S21 numpy model {model[k]:.6g}, Touchstone {s21[k, j]:.6g} (relative {rel[k]:.2e}, tolerance {TOL_S21_REL})"))
                    n_tab += 1
                n_tab += compare_figures("code_table_numpy", where, figures(model, step, count), theirs, out)

    # the separate search at typ, 19.0 GHz, ideal I/Q
    if "typ" not in corners or not any(abs(f - 19.0) < 1e-6 for f in freqs):
        raise InputError("the search case typ, 19.0 GHz is not among the corners and frequencies")
    tab = tables["typ"][fkey(19.0)]
    i, q = iqs["ideal"][("typ", fkey(19.0))]
    states, amp, p0 = numpy_search(tab, i, q, count, step)
    mine = figures([core_gain(tab, i, q, st) for st in states], step, count)
    tcl = results[("ideal", "typ", fkey(19.0))]
    cost_np = state_cost(tab, i, q, states, amp, p0, step)
    cost_tcl = state_cost(tab, i, q, code_table, amp, p0, step)
    # the mean gain too: both searches aim at one amplitude A (the same definition), so a reach
    # or an amplitude computed otherwise shows here even where the RMS errors agree
    for k, tol in (("rms_phase_deg", TOL_SEARCH_PHASE_DEG), ("rms_gain_dB", TOL_SEARCH_GAIN_DB),
                   ("mean_gain_dB", TOL_SEARCH_MEAN_DB)):
        if not abs(mine[k] - tcl[k]) <= tol:
            out.append(("code_table_numpy", "search ideal typ 19.0 GHz",
                        f"{k} numpy search {mine[k]:.4f}, Tcl search {tcl[k]:.4f} (tolerance {tol})"))
            n_tab += 1
    if mine["states_verdict"] != tcl["states_verdict"]:
        out.append(("code_table_numpy", "search ideal typ 19.0 GHz",
                    f"states_verdict numpy search {mine['states_verdict']}, Tcl search {tcl['states_verdict']}"))
        n_tab += 1
    note_rms = (f"{len(IQS)} iq x {len(corners)} corners x {len(freqs)} frequencies x {count} Touchstone states; "
                f"tolerance {TOL_PHASE_DEG} deg, {TOL_GAIN_DB} dB")
    note_tab = (f"Tcl table through the numpy core model: S21 within {worst_s21:.1e} relative of the Touchstone files; "
                f"numpy search (typ 19.0 GHz ideal, A {amp:.4g}, p0 {p0:.3f} deg): RMS {mine['rms_phase_deg']:.4f} deg "
                f"{mine['rms_gain_dB']:.4f} dB, mean gain {mine['mean_gain_dB']:.4f} dB against the Tcl search's {tcl['rms_phase_deg']:.4f} deg "
                f"{tcl['rms_gain_dB']:.4f} dB, {tcl['mean_gain_dB']:.4f} dB (tolerance {TOL_SEARCH_PHASE_DEG} deg, {TOL_SEARCH_GAIN_DB} dB, "
                f"mean {TOL_SEARCH_MEAN_DB} dB); "
                f"cost numpy {cost_np:.3e}, Tcl table {cost_tcl:.3e}")
    return (n_rms, note_rms), (n_tab, note_tab)


# ------------------------------------------------------------------ main

def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default=str(ROOT / "build" / "analysis"), help="the analysis's output folder")
    args = ap.parse_args()
    adir = Path(args.dir)
    summary = adir / "results" / "crosscheck.tsv"
    if summary.exists():
        summary.unlink()

    out = []
    try:
        (n_rms, note_rms), (n_tab, note_tab) = check_branch(adir, out)
        n_con, note_con = check_constellation(adir, out)
        n_mar, note_mar = check_marchand(adir, out)
    except InputError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1

    for item, where, what in out:
        print(f"DISAGREE {item} {where}: {what}")
    rows = [("rms_numpy_skrf", n_rms, note_rms), ("code_table_numpy", n_tab, note_tab),
            ("constellation_numpy", n_con, note_con), ("marchand_numpy", n_mar, note_mar)]
    text = "item\tstatus\tnote\n"
    for item, n, note in rows:
        status = "pass" if n == 0 else "FAIL"
        note = note if n == 0 else f"{n} disagreements; {note}"
        text += f"{item}\t{status}\t{note}\n"
        print(f"{item}: {status} ({note})")
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(text)
    disagreements = sum(r[1] for r in rows)
    print(f"{disagreements} disagreements")
    return 1 if disagreements else 0


if __name__ == "__main__":
    sys.exit(main())
