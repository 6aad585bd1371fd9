"""dac8's figures for the cross-check scripts (crosscheck/xcheck.py, crosscheck/figures.py),
computed here with numpy and scipy from the raw files of its benches (cells/dac8/bench_dc.cir,
bench_mc.cir; run folders build/dac8/sim/dc/<netlist>/<corner>/ and sim/mc/<netlist>/mcNN/),
none of the Tcl code and none of the Tcl flow's derived numbers except those compared against.
The reading and building (Run, crosscheck_run) serve any block of dac8 arrays: the design's
cells/<design>/arrays.tsv names each array's instance in the DUT ('-': the DUT is the array, as
here), its output ports and its bit ports, and its bench.tsv the levels and codes ('-' for a code
list it does not have); crosscheck/cells/dac_arrays.py runs them on the four arrays of
dac_arrays. Below, iout, iout_b and b0..b7 stand for each array's own ports.

What one run is, read here from its own files:
  deck.cir   its .lib lines must name the run's corner sections of spec/corners.tsv (a Monte
             Carlo run: the kinds of the bench's mismatch column, cornerMOSlv.lib mos_tt_mismatch,
             and exactly one 'setseed', the bench's seed + k - 1 for mcNN; a corner run none);
             its .include lines give the DUT netlists, its Xdut line the port map, its V and I
             lines the bench sources (which source holds which DUT port).
  op_<lo|hi>_<code>.dat  one file per exact setting of the bench (cells/dac8/bench.tsv: dc =
             codes_class + codes_check at lo, codes_hi at hi; mc = codes_mc at lo), no other;
             the outputs, vcb and vdig must sit at bench.tsv's levels and every bit input at
             vdig_V times the code's bit (within 1 uV: the files carry 9 digits).
  run.log    split at the deck's 'SETTING <level>_<code>' echoes: every setting once, no other.
The decoder: the schematic (for a schematic run the dac8.spice the deck includes, for an
  extracted run cells/dac8/dac8.spice) is parsed here: XU lines (dac_unit: iout iout_b sw sw_b
  vbn vee), XD lines (dac_rowdec: two slots s<k>a s<k>b s<k>c s<k>t s<k>tb, then vdig vee,
  mapped by the subcircuit's own port names). With vdig = 1, vee = 0 and b0..b7 the code's
  bits, each slot gives t = a OR (b AND c), tb = NOT t, evaluated for every code 0..255. A
  slot driving a net that is already driven, or whose inputs nothing drives, is an InputError.
The unit switches: inside dac_unit, Ma is the MOSFET with gate sw and a diffusion on iout, Mb
  the one with gate sw_b and a diffusion on iout_b. Schematic run: device <unit>.<Ma> (in a
  block of several arrays <instance>.<unit>.<Ma>); extracted run: the devices that the
  extraction's pairs file (<pex folder>/<design>.pairs.tsv, next to the included extracted
  netlist: extracted name TAB schematic expanded name such as U03_01.MA, or AIP.U03_01.MA in
  dac_arrays) pairs with them (several fingers of one switch are added up). Each switch's
  current is |ids| of the saved vector @n.xdut.<device>.<inner>[ids] (PSP reports ids in its
  own orientation; the magnitude is the unit's current through that switch).
The sides: side a is the emitter net of the npn13G2 whose collector is the port iout (na),
  side b that of the one on iout_b (nb); a unit belongs to side a when its iout is on na (its
  switch Ma), to side b when its iout_b is on nb (switch Mb).

The transfer at all 256 codes, built as cells/dac8/transfer.tcl's header states, with this
  module's own code: per side unit, its 'on' current from the op where every unit is on that
  side (side a: lo_255, side b: lo_0) and its 'off' current from the other end; a unit that the
  logic switches must be on its side at that end. S(c) = sum over the side's units of on or
  off by the logic's gate value at code c. At the anchor codes (codes_class) the ratio
  r = exact output / S is taken, and the built output is S(c) * R(ln S(c)), R the monotone
  cubic Hermite interpolant of (ln S, r) over the anchors (Fritsch-Carlson slopes: interior
  slope 0 where the secants change sign, else the weighted harmonic mean (w1 + w2) /
  (w1/d_{k-1} + w2/d_k), w1 = 2 h_k + h_{k-1}, w2 = h_k + 2 h_{k-1}; end slopes the end
  secants, as the method is written; evaluated with scipy's CubicHermiteSpline, extended past
  the ends with the end cubics). A Monte Carlo run takes r from the dc run of the same netlist
  at its bench's corner (that run's anchors, read here from its op files) and S from its own ops.
  The exact outputs: the current the source holding each output delivers into the DUT's port.
  ngspice's branch current I(<source>#branch) flows from the circuit into the source's + node
  and through the source to its - node, so a source with its + node on the port delivers -I,
  one with its - node on the port (+ on ground) delivers +I. The DUT can only sink current at
  its outputs (npn collectors): an output that is not positive at the end where its side is
  full is an InputError, so a flipped sign cannot pass as a figure.

xcheck (crosscheck_run; the corner runs of bench dc): every built point (256 codes, iout and
  iout_b) and every exact output current (each setting, iout and iout_b) against the Tcl's
  results/sim_<netlist>_<corner>.tsv (select rec, and lo|hi), compared in uA within 1e-4 uA
  (0.1 nA = 2e-5 LSB of 5 uA). Both paths do the same double-precision arithmetic on the same
  9-digit files; the Tcl writes 12 significant digits (6.5e-15 A on 1.3 mA), and the measured
  differences were at most 5e-15 A on the built points and 0 on the exact currents. The
  tolerance is 500 times below 0.01 LSB and far below what a factor of 2 (uA), a swapped sense
  (mA), min for max, or a changed method moves: scipy's PchipInterpolator, whose end slopes
  are not the end secants, moves built points by 0.02 to 0.04 uA on the schematic corners.
figures (load_run, figure): every dac8 simulation row of check.tsv, per run:
  dac_monotonic    least (t[k] - t[k-1]) / LSB over the 255 steps of the built iout,
                   LSB = (t[255] - t[0]) / 255 (end points)
  dac_dnl_block    largest |step / LSB - 1|
  dac_inl          largest |(t[k] - t[0]) / LSB - k| over the 256 codes
  dac_complement   (max - min over the codes of iout + iout_b) / LSB of iout
  dac_full_scale   100 (t[255] / fs_design_A - 1), fs_design_A of bench.tsv
  dac_recon_check  largest |built - exact| / LSB, iout and iout_b, at the codes that are not
                   anchors: codes_check (dc), codes_mc (mc; there the ratio is the dc run's)
  dac_logic_check  units whose larger switch current (|ids| of Ma against Mb; a tie counts)
                   is not on the side their sw net's logic value says, added over every exact
                   setting, units whose sw and sw_b nets differ in logic value only
  mos_soa          least margin, model limit minus |V|, over VGS VGD VGB VDS VDB VSB of every
                   MOSFET (d g s b from the flattened DUT) and every exact setting; limits
                   vgs_max, vgd_max, vgb_max, vds_max, vdb_max, vsb_max of the cards sg13g2_lv_nmos_psp / sg13g2_lv_pmos_psp in
                   $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib (the
                   folder the deck's .lib lines name must be that one)
  hbt_vce, hbt_vbe, hbt_vbc  largest |V| over every npn13G2 and exact setting
  hbt_vbc_forward  largest signed vb - vc (the most forward-biased junction)
  hbt_soa_warnings HBTs the model's SOA check names in each setting's stretch of run.log,
                   added up (a line that looks like such a warning but does not parse is an
                   InputError, never none)
  dac_supply_current  largest, over every exact setting, of the current the supply side
                   delivers into the DUT, in mA: the sources holding iout, iout_b, vcb and vdig
                   each deliver their current into the port (sign as above, from each source's
                   orientation in the deck); the current source feeding iref
                   delivers +value when the DUT's iref node is its - node (ngspice's I source
                   drives its current from its + node through itself into its - node), -value
                   when it is its + node. The bit inputs are not the supply side.
  The transfer rows, dac_recon_check and dac_logic_check are judged on the dc and mc runs, the
  others on the dc runs only.
Tolerances (|tcl - numpy| <= atol + rtol*|numpy|): both sides read the same files; the Tcl
  writes transfer points with 12 significant digits, exact currents with 12, supply currents
  with 9, and MOS margins and HBT voltages with 6 decimals.
  LSB figures (monotonic, DNL, INL, complement, recon)   atol 1e-7 LSB (the 12-digit points
        put at most some 5e-9 LSB on a figure; measured at most 1.6e-9 LSB. A factor of 2 on
        the DNL of some 2.5e-3 LSB moves it 2.5e-3; the LSB taken over codes 0..254 moves the
        figures by up to 0.027 LSB, the least moved being a complement by 6e-7 LSB; min for max,
        or a missing abs when the INL's negative end is the larger, a whole step or the INL)
  dac_full_scale (%)                                     atol 1e-6 % (rounding 5e-10 %; a
        factor 2 on the current moves it 100 %)
  mos_soa, hbt voltages (V)                              atol 1e-5 V (6-decimal rounding:
        5e-7 V; min for max moves them by 0.1 V or more)
  dac_supply_current (mA)                                atol 1e-6 mA (9 digits of 1.4 mA:
        5e-9 mA; a flipped sign on the cascode bases' current (some 2e-3 mA) moves the figure
        4e-3 mA, on the logic supply's (some 3e-6 mA) 6e-6 mA; the reference is 0.08 mA)
  counts (logic check, SOA warnings)                     exact
"""

import os
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicHermiteSpline

from spice import (InputError, read_op, log_by_setting, soa_flagged, spice_lines, positional,
                   subcircuits, flatten, spice_value, HBT_MODELS)
from tables import Tally, read_text, read_tsv, number

ROOT = Path(__file__).resolve().parent.parent.parent
HEADER = ["netlist", "corner", "select", "weight", "freq_GHz", "quantity", "value"]
NCODES = 256
PORTS = ("iout", "iout_b")
LEVEL_TOL_V = 1e-6        # bench levels in the op files (9 digits of at most 1.8 V: 1e-8 V)
XTOL_UA = 1e-4            # xcheck, uA (see the docstring)

_LSB = (1e-7, 0.0)
TOL = {
    "dac_monotonic": _LSB,
    "dac_dnl_block": _LSB,
    "dac_inl": _LSB,
    "dac_complement": _LSB,
    "dac_full_scale": (1e-6, 0.0),
    "dac_recon_check": _LSB,
    "dac_logic_check": (0.0, 0.0),
    "mos_soa": (1e-5, 0.0),
    "hbt_vce": (1e-5, 0.0),
    "hbt_vbe": (1e-5, 0.0),
    "hbt_vbc": (1e-5, 0.0),
    "hbt_vbc_forward": (1e-5, 0.0),
    "hbt_soa_warnings": (0.0, 0.0),
    "dac_supply_current": (1e-6, 0.0),
}
SIM_ROWS = tuple(TOL)
FREQ_ROWS = ()
PHASE_ROWS = ()
# judged on every run of both benches (the corner runs and the Monte Carlo runs)
BOTH_ROWS = ("dac_monotonic", "dac_dnl_block", "dac_inl", "dac_complement", "dac_full_scale",
             "dac_recon_check", "dac_logic_check")

# the kit's MOS subcircuits and the model cards whose SOA limits apply to them
MOS_CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
MOS_PARM_LIB = "sg13g2_moslv_parm.lib"
SOA_TERMS = ("vgs", "vgd", "vgb", "vds", "vdb", "vsb")


def expected(row, freqs):
    """The (term, freq) items one run of a row carries on each netlist: one DC figure."""
    return {("-", "-")}


def bench_of(row):
    """The bench(es) a row is judged on (cells/dac8/benches.tsv)."""
    return ("dc", "mc") if row in BOTH_ROWS else "dc"


def wname(code):
    return f"c{code:03d}"


# ---- the cell's tables --------------------------------------------------------------------
def bench_items(root, design):
    """bench.tsv's items, the code lists as lists of ints (each 0..255; '-' for none in
    codes_check, codes_hi and codes_mc), checked for what the construction needs: codes 0 and 255
    among the anchors and among the Monte Carlo codes when there are any, the check codes none of
    the anchors, vout_hi_V '-' (None) exactly when codes_hi is."""
    path = root / "cells" / design / "bench.tsv"
    items = {r["item"]: r["value"] for r in read_tsv(path)}
    out = {}
    for k in ("vout_lo_V", "vout_hi_V", "vcb_V", "vdig_V", "iref_A", "fs_design_A"):
        if k not in items:
            raise InputError(f"{path}: item {k} missing")
        out[k] = None if k == "vout_hi_V" and items[k] == "-" else number(items[k], f"{path} {k}")
    for k in ("codes_class", "codes_check", "codes_hi", "codes_mc"):
        if k not in items:
            raise InputError(f"{path}: item {k} missing")
        codes = []
        for w in ([] if k != "codes_class" and items[k] == "-" else items[k].split()):
            if not re.fullmatch(r"\d+", w) or not 0 <= int(w) < NCODES:
                raise InputError(f"{path}: {k} holds {w!r}, not a code 0..255")
            codes.append(int(w))
        if len(set(codes)) != len(codes):
            raise InputError(f"{path}: {k} names a code twice")
        out[k] = codes
    for k in ("codes_class", "codes_mc"):
        if (k == "codes_class" or out[k]) and (0 not in out[k] or NCODES - 1 not in out[k]):
            raise InputError(f"{path}: {k} must hold codes 0 and 255 (every unit on one side)")
    if set(out["codes_check"]) & set(out["codes_class"]):
        raise InputError(f"{path}: a check code is also an anchor")
    if (out["vout_hi_V"] is None) != (not out["codes_hi"]):
        raise InputError(f"{path}: vout_hi_V is '-' exactly when codes_hi is")
    if out["fs_design_A"] <= 0:
        raise InputError(f"{path}: fs_design_A is not positive")
    return out


def arrays_of(root, design):
    """cells/<design>/arrays.tsv: list of dicts name, inst (the dac8 instance in the schematic,
    lower case, '' when the DUT is the array), iout, iout_b, bits (8 ports b0..b7). The bench
    sources holding the outputs are found in each deck by their nodes, not taken from here."""
    path = root / "cells" / design / "arrays.tsv"
    out = []
    for r in read_tsv(path):
        for c in ("array", "instance", "iout", "iout_b", "bits"):
            if c not in r:
                raise InputError(f"{path}: column {c} missing")
        inst = r["instance"].lower()
        if inst != "-" and not re.fullmatch(r"x[a-z0-9_]+", inst):
            raise InputError(f"{path}: instance {r['instance']!r} is not a subcircuit call X...")
        bits = r["bits"].lower().split()
        if len(bits) != 8:
            raise InputError(f"{path}: array {r['array']} has {len(bits)} bit ports, not 8")
        out.append({"name": r["array"], "inst": "" if inst == "-" else inst,
                    "iout": r["iout"].lower(), "iout_b": r["iout_b"].lower(), "bits": bits})
    if not out:
        raise InputError(f"{path}: no array")
    names = [a["name"] for a in out]
    ports = [p for a in out for p in (a["iout"], a["iout_b"])]
    if len(set(names)) != len(names) or len(set(ports)) != len(ports):
        raise InputError(f"{path}: an array name or an output port twice")
    if len(out) > 1 and any(not a["inst"] for a in out):
        raise InputError(f"{path}: with several arrays each needs its instance")
    return out


def bench_table(root, design):
    """cells/<design>/benches.tsv: bench name -> its row."""
    rows = {}
    path = root / "cells" / design / "benches.tsv"
    for r in read_tsv(path):
        for c in ("bench", "netlists", "corners", "mismatch", "mc_runs", "seed"):
            if c not in r:
                raise InputError(f"{path}: column {c} missing")
        rows[r["bench"]] = r
    if not rows:
        raise InputError(f"{path}: no bench")
    return rows


def run_kind(root, design, netlist, run):
    """(bench, corner, seed or None, mismatch kinds) of a run of a netlist: a corner of the one
    corner bench that runs that netlist there, or mcNN of bench mc (its one corner, seed = the
    bench's seed + NN - 1)."""
    benches = bench_table(root, design)
    m = re.fullmatch(r"mc(\d\d)", run)
    if m:
        if "mc" not in benches:
            raise InputError(f"run {run}: {design} has no bench mc")
        b = benches["mc"]
        k = int(m.group(1))
        n = int(number(b["mc_runs"], "benches.tsv mc mc_runs"))
        if not 1 <= k <= n:
            raise InputError(f"run {run}: bench mc makes mc01..mc{n:02d}")
        corners = b["corners"].split(",")
        if len(corners) != 1:
            raise InputError("benches.tsv: bench mc has more than one corner")
        seed = int(number(b["seed"], "benches.tsv mc seed")) + k - 1
        bench, corner = "mc", corners[0]
        if netlist not in b["netlists"].split(","):
            raise InputError(f"bench {bench} does not run the {netlist} netlist ({b['netlists']})")
    else:
        found = [name for name, b in benches.items() if int(number(b["mc_runs"], "benches.tsv mc_runs")) == 0
                 and run in b["corners"].split(",") and netlist in b["netlists"].split(",")]
        if len(found) != 1:
            raise InputError(f"run {run} of the {netlist} netlist: made by {len(found)} corner benches "
                             f"of {design} ({found}), expected one")
        bench, corner, seed = found[0], run, None
        b = benches[bench]
    mism = [] if b["mismatch"] == "-" else b["mismatch"].split(",")
    return bench, corner, seed, mism


def corner_run_made(root, design, netlist, corner):
    """Whether a corner bench of the design runs this netlist at this corner."""
    return any(int(number(b["mc_runs"], "benches.tsv mc_runs")) == 0 and corner in b["corners"].split(",") and netlist in b["netlists"].split(",")
               for b in bench_table(root, design).values())


def settings_of(items, bench):
    """The exact settings of a run of the bench: list of (level, code)."""
    if bench == "mc":
        return [("lo", c) for c in items["codes_mc"]]
    return ([("lo", c) for c in items["codes_class"] + items["codes_check"]]
            + [("hi", c) for c in items["codes_hi"]])


# ---- the kit's MOS SOA limits ----------------------------------------------------------------
_LIMITS = {}


def mos_limits():
    """model -> {vgs: .., vgd: .., vgb: .., vds: .., vdb: .., vsb: ..} from the kit's parameter file."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise InputError("PDK_ROOT is not set (the kit's model cards give the MOS SOA limits)")
    path = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / MOS_PARM_LIB
    if path in _LIMITS:
        return _LIMITS[path]
    lines = spice_lines(read_text(path), path)
    out = {}
    for dev, card in MOS_CARDS.items():
        found = [l for l in lines if l.split()[:2] == [".model", card]]
        if len(found) != 1:
            raise InputError(f"{path}: {len(found)} cards .model {card}, expected one")
        lim = {}
        for q in SOA_TERMS:
            m = re.findall(r"\b" + q + r"_max\s*=\s*(\S+)", found[0])
            if len(m) != 1:
                raise InputError(f"{path}: {card} states {q}_max {len(m)} times, expected once")
            lim[q] = spice_value(m[0], f"{path} {card} {q}_max")
        out[dev] = lim
    _LIMITS[path] = out
    return out


# ---- the deck ----------------------------------------------------------------------------------
class Deck:
    """What one deck.cir says: its .lib sections, seeds, DUT includes, Xdut port map, sources."""

    def __init__(self, path, design):
        raw = read_text(path)
        control = re.findall(r"(?ims)^\s*\.control\b(.*?)^\s*\.endc\b", raw)
        if len(control) != 1:
            raise InputError(f"{path}: {len(control)} .control sections, expected one")
        self.seeds = re.findall(r"(?im)^\s*setseed\s+(\S+)\s*$", control[0])
        if re.search(r"(?im)^\s*setseed\b", re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", "", raw)):
            raise InputError(f"{path}: a setseed line outside the .control section")
        netl = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", "", raw)
        # file names keep their case (spice_lines folds everything to lower case)
        self.libs = [(Path(p.strip("'\"")), s.lower())
                     for p, s in re.findall(r"(?im)^\s*\.lib\s+(\S+)\s+(\S+)\s*$", netl)]
        self.includes = [Path(m.strip("'\"")) for m in re.findall(r"(?im)^\s*\.include\s+(\S+)\s*$", netl)]
        if not self.includes:
            raise InputError(f"{path}: no .include of the DUT")
        xdut, self.vsrc, self.isrc = None, {}, {}
        for line in spice_lines(netl, path):
            w = line.split()
            if w[0] == "xdut":
                if xdut is not None:
                    raise InputError(f"{path}: two Xdut lines")
                xdut = w
            elif w[0][0] in "vi" and not w[0].startswith("."):
                if len(w) < 4:
                    raise InputError(f"{path}: source line '{line}' has no value")
                vals = [x for x in w[3:] if x != "dc"]
                if not vals:
                    raise InputError(f"{path}: source line '{line}' has no DC value")
                (self.vsrc if w[0][0] == "v" else self.isrc)[w[0]] = (w[1], w[2], spice_value(vals[0], f"{path} {w[0]}"))
        if xdut is None:
            raise InputError(f"{path}: no Xdut line")
        pos = positional(xdut)
        if pos[-1] != design:
            raise InputError(f"{path}: Xdut calls {pos[-1]}, not {design}")
        self.xdut_nodes = pos[:-1]
        self.path = path

    def check_corner(self, corner_row, mismatch, seed):
        """The .lib lines name the run's sections; a Monte Carlo run carries its one seed."""
        for kind, lib in (("hbt", "cornerHBT.lib"), ("mos", "cornerMOSlv.lib"), ("res", "cornerRES.lib"),
                          ("cap", "cornerCAP.lib")):
            want = corner_row[kind] + ("_mismatch" if kind in mismatch else "")
            got = [s for (p, s) in self.libs if p.name.lower() == lib.lower()]
            if got != [want]:
                raise InputError(f"{self.path}: {lib} sections {got}, the run needs [{want!r}]")
        if len(self.libs) != 4:
            raise InputError(f"{self.path}: {len(self.libs)} .lib lines, expected the corner's four")
        if seed is None:
            if self.seeds:
                raise InputError(f"{self.path}: a corner run with setseed {self.seeds}")
        elif self.seeds != [str(seed)]:
            raise InputError(f"{self.path}: setseed {self.seeds}, the run's draw is seed {seed} (one line)")

    def model_dir(self):
        dirs = {p.parent.resolve() for (p, _s) in self.libs}
        if len(dirs) != 1:
            raise InputError(f"{self.path}: .lib lines in several folders {sorted(map(str, dirs))}")
        return dirs.pop()

    def held_by(self, node):
        """The one voltage source between node and ground: (branch vector, sign) such that
        sign * I(branch) is the current the source delivers into node. ngspice's branch current
        flows from the circuit into the source's + node and through the source to its - node:
        a source with + on node delivers -I, one with - on node (+ on ground) delivers +I."""
        found = [(n + "#branch", -1.0 if p == node else 1.0) for n, (p, m, _v) in self.vsrc.items()
                 if (p, m) in ((node, "0"), ("0", node))]
        if len(found) != 1:
            raise InputError(f"{self.path}: {len(found)} voltage sources between {node} and ground, expected one")
        return found[0]


# ---- the schematic: units, sides, decoder ------------------------------------------------------
class Schematic:
    """Units and decoder slots of dac8 from its schematic subcircuits (dac8, dac_unit, dac_rowdec)."""

    def __init__(self, subs, where):
        for need in ("dac8", "dac_unit", "dac_rowdec"):
            if need not in subs:
                raise InputError(f"{where}: no .subckt {need}")
        up = subs["dac_unit"]["ports"]
        rp = subs["dac_rowdec"]["ports"]
        # sub: the unit's bulk (the cell has no tap of its own; the array ties it to vee)
        want_up = ["iout", "iout_b", "sw", "sw_b", "vbn", "vee", "sub"]
        want_rp = [f"s{k}{x}" for k in (0, 1) for x in ("a", "b", "c", "t", "tb")] + ["vdig", "vee"]
        if sorted(up) != sorted(want_up):
            raise InputError(f"{where}: dac_unit ports {up}, expected {want_up} in some order")
        if sorted(rp) != sorted(want_rp):
            raise InputError(f"{where}: dac_rowdec ports {rp}, expected {want_rp} in some order")
        # the unit's switches: gate sw with a diffusion on iout (Ma), gate sw_b on iout_b (Mb)
        self.switch = {}
        for side, (gate, drain) in (("a", ("sw", "iout")), ("b", ("sw_b", "iout_b"))):
            found = []
            for w in subs["dac_unit"]["body"]:
                pos = positional(w)
                if w[0][0] == "x" and pos[-1] in MOS_CARDS and len(pos) == 5:
                    d, g, s, _b = pos[:4]
                    if g == gate and drain in (d, s):
                        found.append(w[0])
            if len(found) != 1:
                raise InputError(f"{where}: dac_unit has {len(found)} MOSFETs with gate {gate} on {drain}, expected one")
            self.switch[side] = found[0]
        dp = subs["dac8"]["ports"]
        for p in ("iout", "iout_b", "vdig", "vee") + tuple(f"b{k}" for k in range(8)):
            if p not in dp:
                raise InputError(f"{where}: dac8 has no port {p}")
        self.units, self.slots = [], []
        emitters = {"iout": [], "iout_b": []}
        for w in subs["dac8"]["body"]:
            pos = positional(w)
            model = pos[-1] if pos else ""
            if w[0][0] == "x" and model == "dac_unit":
                if len(pos) - 1 != len(up):
                    raise InputError(f"{where}: unit line {w[0]} has {len(pos) - 1} nodes, dac_unit {len(up)} ports")
                m = dict(zip(up, pos[:-1]))
                if m["vee"] != "vee" or m["sub"] != "vee":
                    raise InputError(f"{where}: unit {w[0]} has its vee on {m['vee']} and its bulk on {m['sub']}")
                self.units.append((w[0], m["iout"], m["iout_b"], m["sw"], m["sw_b"]))
            elif w[0][0] == "x" and model == "dac_rowdec":
                if len(pos) - 1 != len(rp):
                    raise InputError(f"{where}: decoder line {w[0]} has {len(pos) - 1} nodes, dac_rowdec {len(rp)} ports")
                m = dict(zip(rp, pos[:-1]))
                if m["vdig"] != "vdig" or m["vee"] != "vee":
                    raise InputError(f"{where}: decoder {w[0]} is supplied from {m['vdig']}/{m['vee']}, not vdig/vee")
                for k in (0, 1):
                    self.slots.append(tuple(m[f"s{k}{x}"] for x in ("a", "b", "c", "t", "tb")) + (f"{w[0]}.{k}",))
            elif w[0][0] == "x" and model in HBT_MODELS:
                c, e = pos[0], pos[2]
                if c in emitters:
                    emitters[c].append(e)
        if not self.units or not self.slots:
            raise InputError(f"{where}: dac8 has no units or no decoder")
        for p in emitters:
            if len(emitters[p]) != 1:
                raise InputError(f"{where}: {len(emitters[p])} npn13G2 with the collector on {p}, expected one")
        # side a: the units whose iout is the iout cascode's emitter, side b: iout_b's
        self.net_a, self.net_b = emitters["iout"][0], emitters["iout_b"][0]
        self.side_a = [i for i, u in enumerate(self.units) if u[1] == self.net_a]
        self.side_b = [i for i, u in enumerate(self.units) if u[2] == self.net_b]
        if not self.side_a or not self.side_b:
            raise InputError(f"{where}: no unit on {self.net_a} or on {self.net_b}")
        self.states = self._all_states(where)

    def logic(self, code, where):
        """Logic value of every net the decoder defines at one code."""
        v = {"vdig": 1, "vee": 0}
        v.update({f"b{k}": (code >> k) & 1 for k in range(8)})
        todo = list(self.slots)
        while todo:
            left = []
            for a, b, c, t, tb, name in todo:
                if a in v and b in v and c in v:
                    x = 1 if (v[a] or (v[b] and v[c])) else 0
                    for n, val in ((t, x), (tb, 1 - x)):
                        if n in v:
                            raise InputError(f"{where}: decoder slot {name} drives {n}, which is already driven")
                        v[n] = val
                else:
                    left.append((a, b, c, t, tb, name))
            if len(left) == len(todo):
                raise InputError(f"{where}: decoder slots whose inputs nothing drives: {[s[5] for s in left]}")
            todo = left
        return v

    def _all_states(self, where):
        """(256, units) arrays of the logic value of each unit's sw and sw_b nets."""
        sw = np.zeros((NCODES, len(self.units)), dtype=int)
        swb = np.zeros((NCODES, len(self.units)), dtype=int)
        for c in range(NCODES):
            v = self.logic(c, where)
            for i, (name, _io, _iob, g, gb) in enumerate(self.units):
                if g not in v or gb not in v:
                    raise InputError(f"{where}: unit {name}'s switch gates {g}/{gb} are not decoder nets")
                sw[c, i], swb[c, i] = v[g], v[gb]
        return sw, swb


def read_subckts(paths, where):
    text = "\n".join(read_text(p) for p in paths)
    lines = spice_lines(text, where)
    for l in lines:
        if l.split()[0] == ".lib":
            raise InputError(f"{where}: the DUT netlist carries a .lib line: {l}")
    return subcircuits(lines, where)


# ---- one op file -----------------------------------------------------------------------------------
def volts(op, nodes, path):
    out = np.empty(len(nodes))
    for i, n in enumerate(nodes):
        if n == "0":
            out[i] = 0.0
        elif n in op:
            out[i] = op[n]
        else:
            raise InputError(f"{path}: node {n} has no voltage")
    return out


def soa_lines_strict(text, where):
    """HBTs the model's SOA check names in a stretch of log; a line that looks like such a
    warning (names an instance, says 'exceed' or gives an '<x>_max=' limit) but is not one is an
    InputError, never 'no warning'."""
    for line in text.split("\n"):
        if re.search(r"(?i)instance:|exceed|_max\s*=", line) and not re.match(
                r"Instance:\s+\S+\s+Model:\s+\S+\s.*\bhas exceeded\b", line):
            raise InputError(f"{where}: unparsed SOA warning line {line.strip()!r}")
    return soa_flagged(text)


# ---- one run ---------------------------------------------------------------------------------------
class Run:
    """One run's exact settings and its built transfer, from its deck, op files and log."""

    def __init__(self, root, design, netlist, run, simdir):
        self.where = f"{netlist}/{run}"
        self.bench, self.corner, seed, mism = run_kind(root, design, netlist, run)
        self.items = items = bench_items(root, design)
        self.arrays = arrays_of(root, design)
        self.ports = [p for a in self.arrays for p in (a["iout"], a["iout_b"])]
        self.dir = rdir = simdir / self.bench / netlist / run
        if not rdir.is_dir():
            raise InputError(f"missing run folder: {rdir}")
        table = {r["corner"]: r for r in read_tsv(root / "spec" / "corners.tsv")}
        if self.corner not in table:
            raise InputError(f"run {run}: corner {self.corner} is not in spec/corners.tsv")
        deck = Deck(rdir / "deck.cir", design)
        deck.check_corner(table[self.corner], mism, seed)

        # the DUT and, for the decoder, the schematic
        subs = read_subckts(deck.includes, f"{rdir}/deck.cir includes")
        if design not in subs:
            raise InputError(f"{rdir}/deck.cir: the includes define no .subckt {design}")
        ports = subs[design]["ports"]
        if len(ports) != len(deck.xdut_nodes):
            raise InputError(f"{rdir}/deck.cir: Xdut has {len(deck.xdut_nodes)} nodes, {design} {len(ports)} ports")
        portmap = dict(zip(ports, deck.xdut_nodes))
        for p in self.ports + ["vcb", "vdig", "iref"] + [b for a in self.arrays for b in a["bits"]]:
            if p not in portmap:
                raise InputError(f"{rdir}/deck.cir: {design} has no port {p}")
        if netlist == "schematic":
            sch = Schematic(subs, f"{rdir}/deck.cir includes")
        else:
            cd = root / "cells"
            sch = Schematic(read_subckts([cd / "dac8" / "dac8.spice", cd / "dac_unit" / "dac_unit.spice",
                                          cd / "dac_rowdec" / "dac_rowdec.spice"], "cells/dac8 schematic"),
                            "cells/dac8 schematic")
        self.sch = sch
        devs = []
        flatten(subs, design, portmap, "xdut.", "", devs, full=True)
        hbts = [d[1:] for d in devs if d[0] == "hbt"]
        mos = [d[1:] for d in devs if d[0] == "mos"]
        if not hbts or not mos:
            raise InputError(f"{rdir}: {len(hbts)} npn13G2 and {len(mos)} MOSFETs in the DUT")
        self.nmos, self.nhbt = len(mos), len(hbts)
        switch_devs = self._switch_devices(design, netlist, sch, mos, deck)

        # MOS SOA limits (the kit the deck simulated with)
        lim = mos_limits()
        pdk_models = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").resolve()
        if deck.model_dir() != pdk_models:
            raise InputError(f"{rdir}/deck.cir: models from {deck.model_dir()}, the limits are read from {pdk_models}")
        for d in mos:
            if d[1] not in lim:
                raise InputError(f"{rdir}: MOSFET {d[0]} is a {d[1]}: no SOA limits read for it")
        mos_lim = np.array([[lim[d[1]][q] for q in SOA_TERMS] for d in mos])

        # the bench sources on the DUT's ports
        node = {p: portmap[p] for p in portmap}
        src_out = {p: deck.held_by(node[p]) for p in self.ports}
        src_sup = [deck.held_by(node[p]) for p in ("vcb", "vdig")]
        for a in self.arrays:
            for b in a["bits"]:
                deck.held_by(node[b])       # each bit input driven by a source of its own
        feeds = [(n, p, m, v) for n, (p, m, v) in deck.isrc.items() if node["iref"] in (p, m)]
        if len(feeds) != 1 or "0" not in feeds[0][1:3]:
            raise InputError(f"{rdir}/deck.cir: {len(feeds)} current sources between ground and {node['iref']}, expected one")
        _n, ip, im, ival = feeds[0]
        # ngspice's I source drives its value from its + node through itself into its - node
        iref_in = ival if im == node["iref"] else -ival

        levels = {"lo": items["vout_lo_V"], "hi": items["vout_hi_V"]}
        self.settings = settings_of(items, self.bench)
        want_files = {f"op_{l}_{c}.dat" for l, c in self.settings}
        have_files = {p.name for p in rdir.glob("op_*.dat")}
        if have_files - want_files:
            raise InputError(f"{rdir}: op files of settings the bench does not have: {sorted(have_files - want_files)}")
        log = rdir / "run.log"
        bylog = log_by_setting(log)
        if "BENCH_DONE" not in read_text(log):
            raise InputError(f"{log}: the deck did not reach its end (no BENCH_DONE)")
        names = {f"{l}_{c}" for l, c in self.settings}
        if set(bylog) != names:
            raise InputError(f"{log}: settings {sorted(set(bylog) - names)} the bench does not have, "
                             f"{sorted(names - set(bylog))} missing")

        mnode = [[d[k] for d in mos] for k in range(2, 6)]           # d g s b
        hnode = [[h[k] for h in hbts] for k in range(1, 4)]           # c b e
        self.exact = {}   # (level, code) -> dict
        for lvl, code in self.settings:
            path = rdir / f"op_{lvl}_{code}.dat"
            if not path.is_file():
                raise InputError(f"missing op file: {path}")
            op = read_op(path)
            vecs = {a: switch_vectors(op, units, path) for a, units in switch_devs.items()}

            def val(name, _op=op, _p=path):
                if name not in _op:
                    raise InputError(f"{_p}: vector {name} missing")
                return _op[name]

            for p, want in ([(p, levels[lvl]) for p in self.ports] + [("vcb", items["vcb_V"]), ("vdig", items["vdig_V"])]):
                if abs(val(node[p]) - want) > LEVEL_TOL_V:
                    raise InputError(f"{path}: v({node[p]}) = {val(node[p])}, the bench holds {p} at {want} V")
            for a in self.arrays:
                for k, b in enumerate(a["bits"]):
                    want = ((code >> k) & 1) * items["vdig_V"]
                    if abs(val(node[b]) - want) > LEVEL_TOL_V:
                        raise InputError(f"{path}: bit {b} at {val(node[b])} V, code {code} sets {want} V")
            # the current each source delivers into its DUT port (held_by: sign * I(branch))
            out = {p: src_out[p][1] * val(src_out[p][0]) for p in self.ports}
            supply = sum(out.values()) + sum(sg * val(v) for v, sg in src_sup) + iref_in
            # each array's unit switch currents: (units, 2) for Ma, Mb
            sw = {}
            for a in self.arrays:
                sw[a["name"]] = np.zeros((len(sch.units), 2))
                for i in range(len(sch.units)):
                    for j, side in enumerate("ab"):
                        sw[a["name"]][i, j] = sum(abs(val(v)) for v in vecs[a["name"]][i][side])
            vd, vg, vs, vb = (volts(op, n, path) for n in mnode)
            vmos = np.abs(np.stack([vg - vs, vg - vd, vg - vb, vd - vs, vd - vb, vs - vb], axis=1))
            vc, vbb, ve = (volts(op, n, path) for n in hnode)
            # the decoder's logic at this code against the simulated switch currents, every array
            g, gb = sch.states[0][code], sch.states[1][code]
            steered = g != gb
            wrong = 0
            for x in sw.values():
                on_a = x[:, 0] > x[:, 1]
                on_b = x[:, 1] > x[:, 0]
                wrong += int(np.sum(steered & ~np.where(g == 1, on_a, on_b)))
            self.exact[(lvl, code)] = {
                "out": out, "supply": supply, "sw": sw,
                "mos_margin": float(np.min(mos_lim - vmos)),
                "vce": vc - ve, "vbe": vbb - ve, "vbc": vbb - vc,
                "soa": soa_lines_strict(bylog[f"{lvl}_{code}"], f"{log} setting {lvl}_{code}"),
                "logic_mismatch": wrong,
            }
        for a in self.arrays:
            for p, code in ((a["iout"], NCODES - 1), (a["iout_b"], 0)):
                if self.exact[("lo", code)]["out"][p] <= 0:
                    raise InputError(f"{rdir}: {p} at code {code} is {self.exact[('lo', code)]['out'][p]} A: the DUT does "
                                     f"not sink current where its side is full (a sign convention is wrong)")
        # side sums and built transfer of every output port (each array's own switch currents)
        self.sums = {}
        for a in self.arrays:
            self.sums.update(side_sums(sch, self.exact[("lo", 0)]["sw"][a["name"]],
                                       self.exact[("lo", NCODES - 1)]["sw"][a["name"]], (a["iout"], a["iout_b"]),
                                       f"{self.where} array {a['name']}"))
        if self.bench == "mc":
            ref = load_cached(root, design, netlist, self.corner, simdir)
            anchors = ref.anchors()
        else:
            anchors = self.anchors()
        self.built = {p: build(anchors[p], self.sums[p], f"{self.where} {p}") for p in self.ports}

    def _switch_devices(self, design, netlist, sch, mos, deck):
        """Per array name, per unit, {'a': [devices of Ma], 'b': [of Mb]} (flattened paths below
        the DUT: <instance>.<unit>.<switch>, no instance when the DUT is the array)."""
        flat = {d[0] for d in mos}
        pre = {a["name"]: (a["inst"] + "." if a["inst"] else "") for a in self.arrays}
        if netlist == "schematic":
            per = {a: [{s: [f"{p}{u[0]}.{sch.switch[s]}"] for s in "ab"} for u in sch.units] for a, p in pre.items()}
        else:
            if len(deck.includes) != 1:
                raise InputError(f"{deck.path}: an extracted run includes {len(deck.includes)} files, expected the extracted netlist")
            pairs = deck.includes[0].parent / f"{design}.pairs.tsv"
            # the schematic's expanded names (KLayout drops the X of each subcircuit call)
            key = {}
            for a, p in pre.items():
                for i, u in enumerate(sch.units):
                    for s in "ab":
                        key[f"{p[1:]}{u[0][1:]}.{sch.switch[s][1:]}"] = (a, i, s)
            per = {a: [{"a": [], "b": []} for _ in sch.units] for a in pre}
            for n, line in enumerate(read_text(pairs).split("\n"), 1):
                if not line.strip():
                    continue
                f = line.split("\t")
                if len(f) != 2:
                    raise InputError(f"{pairs}:{n}: not 'extracted TAB schematic'")
                ext, sname = f[0].strip().lower(), f[1].strip().lower()
                if sname in key:
                    if ext not in flat:
                        raise InputError(f"{pairs}:{n}: {ext} is no MOSFET of the extracted netlist")
                    a, i, s = key[sname]
                    per[a][i][s].append(ext)
        for a, units in per.items():
            for u, p in zip(sch.units, units):
                for s in "ab":
                    if not p[s]:
                        raise InputError(f"{netlist} netlist: no device for the switch {sch.switch[s]} of unit {u[0]} of array {a}")
                    for d in p[s]:
                        if d not in flat:
                            raise InputError(f"{netlist} netlist: switch {d} of unit {u[0]} of array {a} is no MOSFET of the DUT")
        return per

    def anchors(self):
        """port -> (side sums at the anchor codes, exact outputs there), of this corner run."""
        if self.bench == "mc":
            raise InputError(f"{self.where}: anchors are taken from a corner run")
        codes = self.items["codes_class"]
        return {p: (self.sums[p][codes], np.array([self.exact[("lo", c)]["out"][p] for c in codes])) for p in self.ports}

    def lsb(self, port="iout"):
        """End-point LSB of the built output port (dac8: iout)."""
        t = self.built[port]
        l = (t[NCODES - 1] - t[0]) / (NCODES - 1)
        if l <= 0:
            raise InputError(f"{self.where}: the built {port} does not rise from code 0 to 255 (LSB {l} A)")
        return l


def switch_vectors(op, per_unit, path):
    """The saved drain-current vector of every switch device: @<letter>.xdut.<device>.<the PSP
    instance inside the kit's subcircuit>[ids], found among the op file's names (one each)."""
    found = {}
    for name in op:
        m = re.fullmatch(r"@[a-z]\.xdut\.(.+)\.[^.\[\]]+\[ids\]", name)
        if m:
            found.setdefault(m.group(1), []).append(name)
    out = []
    for p in per_unit:
        v = {}
        for s in "ab":
            v[s] = []
            for d in p[s]:
                if len(found.get(d, [])) != 1:
                    raise InputError(f"{path}: {len(found.get(d, []))} drain-current vectors of switch {d}, expected one")
                v[s].append(found[d][0])
        out.append(v)
    return out


def side_sums(sch, sw0, sw255, ports, where):
    """port -> S(c) for all 256 codes of one array. sw0, sw255: its (units, 2) switch currents at
    codes 0, 255; ports: its (iout, iout_b) port names."""
    g, gb = sch.states
    out = {}
    for port, idx, col, gates, on_code in ((ports[0], sch.side_a, 0, g, NCODES - 1),
                                           (ports[1], sch.side_b, 1, gb, 0)):
        G = gates[:, idx]
        switched = G[0] != G[NCODES - 1]
        if np.any(switched & (G[on_code] != 1)):
            bad = [sch.units[idx[k]][0] for k in np.nonzero(switched & (G[on_code] != 1))[0]]
            raise InputError(f"{where}: units {bad[:5]} are switched but not on {port}'s side at code {on_code}")
        on_ops, off_ops = (sw255, sw0) if on_code == NCODES - 1 else (sw0, sw255)
        ion, ioff = on_ops[idx, col], off_ops[idx, col]
        out[port] = G @ ion + (1 - G) @ ioff
    return out


def fc_slopes(x, y):
    """Fritsch-Carlson slopes at the knots (see the docstring)."""
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.empty(len(x))
    m[0], m[-1] = d[0], d[-1]
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] <= 0:
            m[k] = 0.0
        else:
            w1 = 2.0 * h[k] + h[k - 1]
            w2 = h[k] + 2.0 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    return m


def build(anchor, sums, where):
    """Output at every code: S(c) * R(ln S(c)), R through the anchors' (ln S, output / S)."""
    s_a, i_a = anchor
    if np.any(s_a <= 0) or np.any(i_a <= 0):
        raise InputError(f"{where}: an anchor with a side current or output that is not positive")
    if np.any(sums <= 0):
        raise InputError(f"{where}: a side current that is not positive")
    x = np.log(s_a)
    r = i_a / s_a
    order = np.argsort(x)
    x, r = x[order], r[order]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise InputError(f"{where}: two anchors with the same side current (the anchors do not span the side)")
    spline = CubicHermiteSpline(x, r, fc_slopes(x, r), extrapolate=True)
    return sums * spline(np.log(sums))


_CACHE = {}


def load_cached(root, design, netlist, run, simdir):
    """A Run, read once per call of the scripts (a Monte Carlo run needs its corner's dc run)."""
    key = (str(root), design, netlist, run, str(Path(simdir).resolve()))
    if key not in _CACHE:
        _CACHE[key] = Run(root, design, netlist, run, Path(simdir))
    return _CACHE[key]


# ---- figures.py ------------------------------------------------------------------------------------
def load_run(root, design, netlist, run, simdir, freqs, z0):
    return load_cached(root, design, netlist, run, simdir)


def figure(r, row, term, fi):
    """(value, window) of one row on one run; no phase rows, so window is None."""
    if term != "-" or fi is not None:
        raise InputError(f"{row}: dac8's rows are DC figures with term '-', not {term!r} at {fi}")
    if row not in SIM_ROWS:
        raise InputError(f"no rule for row {row}")
    if r.bench == "mc" and row not in BOTH_ROWS:
        raise InputError(f"{row} is judged on the dc runs, not on Monte Carlo run {r.where}")
    t = r.built["iout"]
    if row == "dac_monotonic":
        return float(np.min(np.diff(t)) / r.lsb()), None
    if row == "dac_dnl_block":
        return float(np.max(np.abs(np.diff(t) / r.lsb() - 1.0))), None
    if row == "dac_inl":
        return float(np.max(np.abs((t - t[0]) / r.lsb() - np.arange(NCODES)))), None
    if row == "dac_complement":
        s = t + r.built["iout_b"]
        return float((np.max(s) - np.min(s)) / r.lsb()), None
    if row == "dac_full_scale":
        return float(100.0 * (t[NCODES - 1] / r.items["fs_design_A"] - 1.0)), None
    if row == "dac_recon_check":
        codes = r.items["codes_mc"] if r.bench == "mc" else r.items["codes_check"]
        return float(max(abs(r.built[p][c] - r.exact[("lo", c)]["out"][p]) for c in codes for p in PORTS)
                     / r.lsb()), None
    if row == "dac_logic_check":
        return float(sum(e["logic_mismatch"] for e in r.exact.values())), None
    if row == "mos_soa":
        return float(min(e["mos_margin"] for e in r.exact.values())), None
    if row in ("hbt_vce", "hbt_vbe", "hbt_vbc"):
        q = row[4:]
        return float(max(np.max(np.abs(e[q])) for e in r.exact.values())), None
    if row == "hbt_vbc_forward":
        return float(max(np.max(e["vbc"]) for e in r.exact.values())), None
    if row == "hbt_soa_warnings":
        return float(sum(e["soa"] for e in r.exact.values())), None
    if row == "dac_supply_current":
        return float(max(e["supply"] for e in r.exact.values()) * 1000.0), None
    raise InputError(f"no rule for row {row}")


# ---- xcheck.py: every built point and exact output current of a corner run ------------------------
def read_sim(path, netlist, run, settings, ports):
    """Tcl figures {(select, weight, port): A} of one run's results file: the built transfer
    (rec, all 256 codes) and the exact outputs of every setting of the bench, every output port
    (both of each array)."""
    got = {}
    for r in read_tsv(path):
        for col in HEADER:
            if col not in r:
                raise InputError(f"{path}: column {col} missing")
        if r["netlist"] != netlist or r["corner"] != run:
            raise InputError(f"{path}: row of {r['netlist']}/{r['corner']} in the file of {netlist}/{run}")
        if r["quantity"] not in ports:
            continue
        key = (r["select"], r["weight"], r["quantity"])
        if key in got:
            raise InputError(f"{path}: {key} twice")
        got[key] = number(r["value"], f"{path} {key}")
    want = {("rec", wname(c), p) for c in range(NCODES) for p in ports}
    want |= {(l, wname(c), p) for l, c in settings for p in ports}
    if set(got) != want:
        raise InputError(f"{path}: output currents missing {sorted(want - set(got))[:6]}, "
                         f"of settings the bench does not have {sorted(set(got) - want)[:6]}")
    return got


def crosscheck_run(design, netlist, corner, resdir, simdir, freqs, z0):
    """Measurement lines, compared count and messages of one corner run. A corner that no corner
    bench of the design runs on this netlist (dac_arrays: the schematic at slow and fast) has
    nothing to compare: none of its figures is counted, and flow/check.tcl's crosscheck row
    still wants the count of every run that is made (rows::crosscheck_need)."""
    if not corner_run_made(ROOT, design, netlist, corner):
        return [], 0, []
    r = load_cached(ROOT, design, netlist, corner, Path(simdir))
    if r.bench == "mc":
        raise InputError(f"{corner} is not a corner run")
    tcl = read_sim(resdir / f"sim_{netlist}_{corner}.tsv", netlist, corner, r.settings, r.ports)
    t = Tally(7)
    # in uA: the Tally's lines carry six decimals (1 pA)
    for c in range(NCODES):
        tag = (netlist, corner, "rec", wname(c), "-")
        for p in r.ports:
            t.compare(tag, f"{p}_uA", r.built[p][c] * 1e6, tcl[("rec", wname(c), p)] * 1e6, XTOL_UA, False)
    for lvl, c in r.settings:
        tag = (netlist, corner, lvl, wname(c), "-")
        for p in r.ports:
            t.compare(tag, f"{p}_uA", r.exact[(lvl, c)]["out"][p] * 1e6, tcl[(lvl, wname(c), p)] * 1e6, XTOL_UA, False)
    return t.lines, t.compared, t.msgs
