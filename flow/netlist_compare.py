# netlist_compare.py: is the extracted netlist connected and sized like the schematic?
#   python flow/netlist_compare.py schematic=X.cdl extracted=Y.spice cell=NAME [pairs=FILE]
# pairs: on a match, FILE gets one line per paired device: extracted name, schematic name;
# with keep=1 also on a mismatch (the pairs KLayout made; the verdict stays MISMATCH).
# schematic: the design's CDL (flow/cdl.tcl; M/Q/R/C device lines, subcircuits of
# the design called by X and flattened here). extracted: the converted netlist of
# flow/pex.tcl (kit devices called as X, parasitic capacitors as plain C elements,
# which are dropped here). Both are read with KLayout's SPICE reader; a reader
# delegate of our own turns the kit's device lines into devices of the classes
# below, and KLayout's NetlistComparer matches the two flat circuits `cell`.
# Compared, as the kit's LVS deck compares them (parameters to 1 ppm, KLayout's
# default there): nets (topology; ports paired by name, not position), device kinds
# (model names), MOS total W (W*m, fingers combined) and L, npn Nx/le/we/m, rppd
# (rsil, rhigh) w/l/m, cap_cmim area/perimeter/m; only MOS devices are combined. Not compared: MOS AS/AD/PS/PD
# (the schematic has none), rppd ps/b (the schematic has none; the kit deck does
# compare them, so the LVS step judges those), parasitic capacitance.
# Pairs that KLayout made on a guess (MatchWithWarning: nets or devices it could not tell
# apart, such as identical units in parallel) pass only when check_pairing finds the whole
# pairing one-to-one and every device terminal carried onto its partner's net.
# Prints one line per finding and a last line "netlist_compare: MATCH" or
# "netlist_compare: MISMATCH (...)". Exit 0 match, 1 mismatch, 2 the compare could
# not run (unreadable or garbled input, unknown model, missing cell).
import re
import sys

import klayout.db as db

TOL = 1e-6  # relative; the kit deck sets no tolerance, KLayout's default is about 1 ppm

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NPN_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")
RES_MODELS = ("rppd", "rsil", "rhigh")
CAP_MODELS = ("cap_cmim",)
# the compared parameters (lengths in um), as the device classes below name them
SIZES = ("W", "L", "NX", "LE", "WE", "M", "AREA", "PERIM")
# CDL element letter that the schematic uses for each kind (flow/cdl.tcl)
LETTER = {"mos": "M", "npn": "Q", "res": "R", "cap": "C"}


class CompareError(Exception):
    """The compare cannot run: the verdict is neither match nor mismatch."""


def kind_of(model):
    m = model.lower()
    for kind, models in (("mos", MOS_MODELS), ("npn", NPN_MODELS), ("res", RES_MODELS),
                         ("cap", CAP_MODELS)):
        if m in models:
            return kind
    return None


def same(x, y):
    return abs(x - y) <= TOL * 0.5 * (abs(x) + abs(y))


def equal_params(cls, names):
    eq = None
    for n in names:
        e = db.EqualDeviceParameters(cls.parameter_id(n), 0.0, TOL)
        eq = e if eq is None else eq + e
    cls.equal_parameters = eq


def make_class(netlist, model):
    """A new device class for a kit model in `netlist` (the comparer pairs the two
    netlists' classes by name)."""
    name = model.lower()
    kind = kind_of(name)
    if kind == "mos":
        # KLayout's MOS4 class: S and D swappable, parallel devices of one L combine
        # with W summed (how LVS sees the fingers of one transistor)
        cls = db.DeviceClassMOS4Transistor()
        cls.name = name
        netlist.add(cls)
        equal_params(cls, ("W", "L"))
        return cls
    # npn, rppd, cmim: plain classes, never combined. The kit's LVS deck does combine
    # parallel npns of one size into m; here two parallel npns where the schematic
    # has one with m=2 would be a mismatch (stricter; no such pair in the designs).
    cls = db.DeviceClass()
    cls.name = name
    if kind == "npn":
        terms, params = ("C", "B", "E", "S"), ("NX", "LE", "WE", "M")
    elif kind == "res":
        terms, params = ("A", "B", "S"), ("W", "L", "M")
    else:
        terms, params = ("A", "B"), ("AREA", "PERIM", "M")
    for t in terms:
        cls.add_terminal(db.DeviceTerminalDefinition(t))
    for p in params:
        cls.add_parameter(db.DeviceParameterDefinition(p, p, 1.0 if p == "M" else 0.0, True))
    if kind == "res":
        # the body's two ends are interchangeable; the substrate terminal is not
        cls.equivalent_terminal_id(cls.terminal_id("B"), cls.terminal_id("A"))
    netlist.add(cls)
    equal_params(cls, params)
    return cls


class KitDevices(db.NetlistSpiceReaderDelegate):
    """Reads kit devices from X calls (the converted netlist) and from CDL device
    lines (M/Q/R/C with the kit model after the nodes); drops parasitic C
    elements when `parasitic_c` is set; anything else is an error."""

    def __init__(self, what, parasitic_c):
        self.what = what
        self.parasitic_c = parasitic_c
        self.dropped_caps = 0
        self.netlist = None
        # one class per model (Netlist.device_class_by_name did not find a class
        # added during the read, and two classes of one name never combine devices)
        self.classes = {}

    def start(self, netlist):
        self.netlist = netlist

    def wants_subcircuit(self, name):
        return kind_of(name) is not None

    def parse_element(self, s, element):
        # Our own strict split instead of KLayout's, which takes expressions and
        # let "le=9e-07x" through as a number: nodes and model first, then
        # name=value words whose values are plain SPICE numbers.
        strings, params = [], {}
        for w in s.split():
            mt = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)=(.+)", w)
            if mt:
                key = mt.group(1).upper()
                if key in params:
                    raise CompareError("%s: parameter %s twice in '%s'" % (self.what, key, s))
                params[key] = number(mt.group(2), "%s: parameter %s in '%s'" % (self.what, key, s))
            elif "=" in w or params:
                raise CompareError("%s: cannot read '%s' in element %s '%s'" % (self.what, w, element, s))
            else:
                # SPICE names are case-insensitive; KLayout's reader takes the
                # .subckt pins in upper case, so the element's nodes go that way too
                strings.append(w.upper())
        data = db.ParseElementData()
        data.value = 0.0
        if element in ("M", "Q", "R", "C", "X") and strings and kind_of(strings[-1]) is not None:
            data.model_name = strings[-1]
            nets = strings[:-1]
            # a value before the model of an R or C (KLayout writes one) is not a net
            pins = {"R": 3, "C": 2}.get(element)
            if pins is not None and len(nets) == pins + 1 and re.fullmatch(r"[-+.0-9].*", nets[-1]):
                number(nets[-1], "%s: value in '%s'" % (self.what, s))
                nets = nets[:-1]
            data.net_names = nets
            data.parameters = params
            return data
        if element == "C" and self.parasitic_c:
            # a parasitic capacitor: C n1 n2 value
            if len(strings) != 3 or params:
                raise CompareError("%s: capacitor line not 'C n1 n2 value': %s" % (self.what, s))
            data.net_names = strings[:2]
            data.value = number(strings[2], "%s: capacitor value" % self.what)
            data.model_name = ""
            data.parameters = {}
            return data
        if element == "X" and strings:
            # a call of one of the design's subcircuits (schematic): nodes, then its name
            data.model_name = strings[-1]
            data.net_names = strings[:-1]
            data.parameters = params
            return data
        raise CompareError("%s: element %s '%s' is not a kit device" % (self.what, element, s))

    def element(self, circuit, el, name, model, value, nets, params):
        if el == "C" and self.parasitic_c and model == "":
            self.dropped_caps += 1
            return True
        kind = kind_of(model)
        if kind is None:
            if el == "X":
                return False  # a subcircuit of the design
            raise CompareError("%s: element %s%s: model '%s' is not a kit device" % (self.what, el, name, model))
        if el != "X" and el != LETTER[kind]:
            raise CompareError("%s: element %s%s: letter %s does not fit model %s" % (self.what, el, name, el, model))
        pins = {"mos": 4, "npn": 4, "res": 3, "cap": 2}[kind]
        if len(nets) != pins:
            raise CompareError("%s: element %s%s (%s): %d terminals, the model has %d"
                               % (self.what, el, name, model, len(nets), pins))
        p = {}
        for k, v in params.items():
            if not isinstance(v, (int, float)) or isinstance(v, bool):
                raise CompareError("%s: element %s%s: parameter %s=%r is not a number" % (self.what, el, name, k, v))
            p[k.upper()] = float(v)

        def need(k, positive=True):
            if k not in p:
                raise CompareError("%s: element %s%s (%s) without %s" % (self.what, el, name, model, k.lower()))
            if positive and not p[k] > 0:
                raise CompareError("%s: element %s%s (%s): %s=%g is not positive" % (self.what, el, name, model, k.lower(), p[k]))
            return p[k]

        m = p.get("M", 1.0)
        if not m > 0:
            raise CompareError("%s: element %s%s: m=%g" % (self.what, el, name, m))
        if model.lower() not in self.classes:
            self.classes[model.lower()] = make_class(self.netlist, model)
        cls = self.classes[model.lower()]
        # named as written (Q1, M1, X$3): the reader strips the letter, and M1, Q1, R1
        # would all read "1" in a report
        dev = circuit.create_device(cls, el + name)
        if kind == "mos":
            # W is the total width over all fingers (ng), as the kit's models and LVS take it
            dev.set_parameter("W", need("W") * 1e6 * m)
            dev.set_parameter("L", need("L") * 1e6)
            terms = ("D", "G", "S", "B")
        elif kind == "npn":
            nx = need("NX")
            if nx != int(nx):
                raise CompareError("%s: element %s%s: Nx=%g is not whole" % (self.what, el, name, nx))
            dev.set_parameter("NX", nx)
            dev.set_parameter("LE", need("LE") * 1e6)
            dev.set_parameter("WE", need("WE") * 1e6)
            dev.set_parameter("M", m)
            terms = ("C", "B", "E", "S")
        elif kind == "res":
            dev.set_parameter("W", need("W") * 1e6)
            dev.set_parameter("L", need("L") * 1e6)
            dev.set_parameter("M", m)
            terms = ("A", "B", "S")
        else:
            w, l = need("W") * 1e6, need("L") * 1e6
            dev.set_parameter("AREA", w * l)
            dev.set_parameter("PERIM", 2 * (w + l))
            dev.set_parameter("M", m)
            terms = ("A", "B")
        for t, n in zip(terms, nets):
            dev.connect_terminal(t, n)
        return True


def number(s, what):
    """SPICE number with a scale suffix (and an optional unit F) -> float; stricter
    than SPICE, which ignores trailing letters."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    mt = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?",
                      s, re.IGNORECASE)
    if not mt:
        raise CompareError("%s is not a SPICE number: %s" % (what, s))
    v = float(mt.group(1))
    if mt.group(2):
        v *= scale[mt.group(2).lower()]
    return v


def read(path, cell, what, parasitic_c):
    delegate = KitDevices(what, parasitic_c)
    netlist = db.Netlist()
    netlist.case_sensitive = False
    try:
        netlist.read(path, db.NetlistSpiceReader(delegate))
    except CompareError:
        raise
    except Exception as e:  # KLayout's reader: unreadable file, bad syntax
        raise CompareError("%s %s unreadable: %s" % (what, path, str(e).splitlines()[0]))
    top = netlist.circuit_by_name(cell)
    if top is None:
        raise CompareError("%s %s has no subcircuit %s" % (what, path, cell))
    # flatten the design into its top circuit; nothing else is compared
    while True:
        subs = list(top.each_subcircuit())
        if not subs:
            break
        for sc in subs:
            ref = sc.circuit_ref()
            if count(ref.each_device()) == 0 and count(ref.each_subcircuit()) == 0:
                raise CompareError("%s: %s calls %s, which is not defined (or holds no device)" % (what, cell, ref.name))
            top.flatten_subcircuit(sc)
    for c in [c for c in netlist.each_circuit() if c.name != top.name]:
        netlist.remove(c)
    netlist.combine_devices()
    # nets that only parasitic capacitors touched are left without any connection
    for n in [n for n in top.each_net()
              if n.terminal_count() == 0 and n.pin_count() == 0 and n.subcircuit_pin_count() == 0]:
        top.remove_net(n)
    if count(top.each_device()) == 0:
        raise CompareError("%s %s: subcircuit %s has no device" % (what, path, cell))
    return netlist, top, delegate.dropped_caps


def count(it):
    return sum(1 for _ in it)


def dev_text(d):
    if d is None:
        return "-"
    terms = " ".join("%s=%s" % (t.name, d.net_for_terminal(t.id()).name if d.net_for_terminal(t.id()) else "?")
                     for t in d.device_class().terminal_definitions())
    params = " ".join("%s=%.6g" % (p.name, d.parameter(p.id()))
                      for p in d.device_class().parameter_definitions() if p.name in SIZES)
    return "%s %s (%s) %s" % (d.device_class().name, d.expanded_name(), terms, params)


def net_text(n):
    if n is None:
        return "-"
    conns = sorted("%s.%s" % (t.device().expanded_name(), t.terminal_def().name) for t in n.each_terminal())
    if len(conns) > 6:
        conns = conns[:6] + ["... %d in all" % n.terminal_count()]
    return "%s [%s]" % (n.name or n.expanded_name(), " ".join(conns))


# terminals whose nets may be exchanged between partners: a MOS's source and drain, the two
# ends of a resistor's body (as the classes above declare them)
SWAPPABLE = {"mos": (("S", "D"),), "res": (("A", "B"),)}


def check_pairing(xref, sch_top, ext_top):
    """The compare's pairing of nets and devices as a map: one-to-one over every net and device
    of both flat circuits, and every paired device's terminals on paired nets (swappable
    terminals as a set). Returns the problems found (none: the netlists are the same graph)."""
    problems = []
    nmap, back = {}, {}
    devs = []
    for cp in xref.each_circuit_pair():
        for np in xref.each_net_pair(cp):
            a, b = np.first(), np.second()
            if a is None or b is None:
                problems.append("net %s has no partner" % (a or b).expanded_name())
                continue
            ka, kb = a.expanded_name().upper(), b.expanded_name().upper()
            if ka in nmap or kb in back:
                problems.append("net %s or %s paired twice" % (ka, kb))
            nmap[ka], back[kb] = kb, ka
        for dp in xref.each_device_pair(cp):
            devs.append((dp.first(), dp.second()))
    if len(nmap) != count(sch_top.each_net()) or len(back) != count(ext_top.each_net()):
        problems.append("%d net pairs for %d schematic and %d extracted nets"
                        % (len(nmap), count(sch_top.each_net()), count(ext_top.each_net())))
    if len(devs) != count(sch_top.each_device()) or len(devs) != count(ext_top.each_device()):
        problems.append("%d device pairs for %d schematic and %d extracted devices"
                        % (len(devs), count(sch_top.each_device()), count(ext_top.each_device())))
    for a, b in devs:
        if a is None or b is None:
            problems.append("device %s has no partner" % (a or b).expanded_name())
            continue
        if a.device_class().name != b.device_class().name:
            problems.append("device %s (%s) paired with %s (%s)" % (a.expanded_name(), a.device_class().name,
                                                                    b.expanded_name(), b.device_class().name))
            continue
        for p in a.device_class().parameter_definitions():
            if p.name in SIZES and not same(a.parameter(p.id()), b.parameter(p.id())):
                problems.append("device %s: %s %.6g, partner %.6g" % (a.expanded_name(), p.name,
                                                                      a.parameter(p.id()), b.parameter(p.id())))

        def net_of(d, t):
            n = d.net_for_terminal(d.device_class().terminal_id(t))
            return n.expanded_name().upper() if n is not None else None

        terms = [t.name for t in a.device_class().terminal_definitions()]
        kind = kind_of(a.device_class().name)
        groups = [list(g) for g in SWAPPABLE.get(kind, ())]
        alone = [t for t in terms if not any(t in g for g in groups)]
        for g in groups + [[t] for t in alone]:
            want = sorted(str(nmap.get(net_of(a, t))) for t in g)
            have = sorted(str(net_of(b, t)) for t in g)
            if want != have:
                problems.append("device %s terminals %s on %s, partner %s on %s" % (
                    a.expanded_name(), "/".join(g), want, b.expanded_name(), have))
    return problems[:20]


def main(argv):
    args = dict(a.split("=", 1) for a in argv if "=" in a)
    for key in ("schematic", "extracted", "cell"):
        if key not in args:
            raise CompareError("missing %s= (usage: netlist_compare.py schematic=X.cdl extracted=Y.spice cell=NAME)" % key)
    cell = args["cell"]
    sch, sch_top, _ = read(args["schematic"], cell, "schematic", False)
    ext, ext_top, caps = read(args["extracted"], cell, "extracted", True)
    print("netlist_compare: schematic %s: %d devices, %d nets; extracted: %d devices, %d nets (%d parasitic capacitors left out)"
          % (cell, count(sch_top.each_device()), count(sch_top.each_net()),
             count(ext_top.each_device()), count(ext_top.each_net()), caps))

    findings = []
    # ports by name: the same names on both sides, each a net in both
    sch_pins = {p.name().upper(): p for p in sch_top.each_pin()}
    ext_pins = {p.name().upper(): p for p in ext_top.each_pin()}
    for n in sorted(set(sch_pins) - set(ext_pins)):
        findings.append("port %s of the schematic is not a port of the extracted netlist" % n)
    for n in sorted(set(ext_pins) - set(sch_pins)):
        findings.append("port %s of the extracted netlist is not a port of the schematic" % n)

    comparer = db.NetlistComparer()
    # the port nets are paired by name; the topology has to agree with that pairing
    for n in sorted(set(sch_pins) & set(ext_pins)):
        a = sch_top.net_for_pin(sch_pins[n])
        b = ext_top.net_for_pin(ext_pins[n])
        if a is None or b is None:
            findings.append("port %s has no net in the %s" % (n, "schematic" if a is None else "extracted netlist"))
            continue
        comparer.same_nets(sch_top, ext_top, a, b, True)
    xref = db.NetlistCrossReference()
    ok = comparer.compare(sch, ext, xref)

    # A plain Match passes; Skipped (not compared) and NoMatch/Mismatch fail. MatchWithWarning
    # (a pair KLayout chose from a group of nets or devices it could not tell apart) passes only
    # when the whole pairing is checked here to be one-to-one and to carry every terminal of
    # every device onto its partner's net: then the two netlists are the same graph, and the
    # guess only picked between parts that are interchangeable (the identical units of an array
    # in parallel, the dummies; without names the flat extraction cannot tell them apart).
    M, W = db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning
    good = (M,)
    guessed = []
    for cp in xref.each_circuit_pair():
        if cp.status() not in (M, W):
            findings.append("circuit %s: %s" % (cell, cp.status()))
        elif cp.status() == W:
            guessed.append("circuit %s" % cell)
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            diff = []
            if a is not None and b is not None:
                diff = ["%s %.6g/%.6g" % (p.name, a.parameter(p.id()), b.parameter(p.id()))
                        for p in a.device_class().parameter_definitions()
                        if p.name in SIZES and not same(a.parameter(p.id()), b.parameter(p.id()))]
            if diff:
                # KLayout pairs a device whose sizes differ with a warning: a mismatch, never a guess
                findings.append("device sizes differ (schematic/extracted: %s): schematic %s <-> extracted %s"
                                % (", ".join(diff), dev_text(a), dev_text(b)))
            elif dp.status() == W and a is not None and b is not None:
                guessed.append("device %s" % a.expanded_name())
            elif dp.status() not in good:
                what = "unmatched" if a is None or b is None else "paired, but not connected alike"
                findings.append("device %s: schematic %s <-> extracted %s" % (what, dev_text(a), dev_text(b)))
        for np in xref.each_net_pair(cp):
            if np.status() == W and np.first() is not None and np.second() is not None:
                guessed.append("net %s" % np.first().expanded_name())
            elif np.status() not in good:
                findings.append("net unmatched: schematic %s <-> extracted %s" % (net_text(np.first()), net_text(np.second())))
            elif np.first() is not None and np.second() is not None:
                a, b = np.first(), np.second()
                if (a.pin_count() or b.pin_count()) and a.name.upper() != b.name.upper():
                    findings.append("port net %s of the schematic pairs with net %s of the extracted netlist"
                                    % (a.name, b.name))
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in good:
                findings.append("pin unmatched: schematic %s <-> extracted %s" % (
                    pp.first().name() if pp.first() else "-", pp.second().name() if pp.second() else "-"))
    if guessed and not findings:
        problems = check_pairing(xref, sch_top, ext_top)
        if problems:
            findings.extend("%s paired on a guess, and the pairing is not the same graph: %s" % (guessed[0], p)
                            for p in problems)
        else:
            ok = True if not findings else ok
            print("netlist_compare: %d item(s) paired from groups KLayout could not tell apart (first: %s); "
                  "the pairing is one-to-one and maps every device terminal onto its partner's net"
                  % (len(guessed), guessed[0]))
    if not ok and not findings:
        findings.append("KLayout's netlist compare reports no match (no single item named)")
    for f in findings[:40]:
        print("netlist_compare: " + f)
    if len(findings) > 40:
        print("netlist_compare: ... %d findings in all" % len(findings))
    if findings and not ("pairs" in args and args.get("keep") == "1"):
        print("netlist_compare: MISMATCH (%d findings)" % len(findings))
        return 1
    if "pairs" in args:
        # each extracted device with its schematic partner (devices the compare combined,
        # MOS fingers, stand for themselves and are not listed): flow/pex.tcl orders the
        # extracted netlist's device lines by their partners, so that a Monte Carlo draw
        # per instance falls on the same device whatever order the extraction wrote
        with open(args["pairs"], "w") as fh:
            for cp in xref.each_circuit_pair():
                for dp in xref.each_device_pair(cp):
                    a, b = dp.first(), dp.second()
                    if a is not None and b is not None:
                        fh.write("%s\t%s\n" % (b.name, a.expanded_name()))
    if findings:
        # keep=1 (flow/pex.tcl --keep-unmatched): the pairs KLayout made are written all the same
        print("netlist_compare: MISMATCH (%d findings; pairs written as KLayout made them)" % len(findings))
        return 1
    print("netlist_compare: MATCH")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CompareError as e:
        print("netlist_compare: CANNOT COMPARE: %s" % e)
        sys.exit(2)
    except Exception as e:  # a fault of this script or of KLayout: no verdict either
        print("netlist_compare: CANNOT COMPARE: %s: %s" % (type(e).__name__, e))
        sys.exit(2)
