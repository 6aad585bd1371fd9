"""What the cross-check's per-cell modules share: their own reader of SPICE netlists and of
ngspice's files (none of the Tcl flow's code)."""

import re

from tables import InputError, read_text, number

HBT_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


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


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def spice_value(text, where):
    """A SPICE number with an optional scale suffix and unit F (lower case, as spice_lines
    gives it), strictly: trailing letters that are neither are an InputError, never ignored."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text)
    if not m:
        raise InputError(f"{where}: not a SPICE number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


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


# kit devices that are neither HBT nor MOSFET (no terminal voltage is judged on them)
KIT_OTHER = ("rppd", "rsil", "rhigh", "cap_cmim")


def flatten(subs, cell, portmap, prefix, path, out, depth=0, full=False):
    """Collects ('hbt', dev, c, b, e) and ('mos', dev, model, d, s) with ngspice's flat node names.

    full=True (for a check of every MOSFET's terminal voltages): ('mos', dev, model, d, g, s, b)
    instead, and strict, so that no device escapes such a check unseen: a bare M or Q element
    (the kit's devices are subcircuit calls), an X call of a model that is neither a subcircuit
    of the netlist nor a known kit device, or a MOSFET without four nodes is an InputError.
    The default (full=False) gives what it always gave."""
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
        if full and kind in ("m", "q"):
            raise InputError(f"device line {name} in {cell}: kit devices must be subcircuit calls (X...)")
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
            flatten(subs, model, dict(zip(ports, nodes)), f"{prefix}{name}.", dev, out, depth + 1, full)
        elif model in HBT_MODELS:
            out.append(("hbt", dev, nodes[0], nodes[1], nodes[2]))
        elif model in MOS_MODELS:
            if not full:
                out.append(("mos", dev, model, nodes[0], nodes[2]))
            elif len(nodes) != 4:
                raise InputError(f"{name} in {cell}: MOSFET {model} with {len(nodes)} nodes, not d g s b")
            else:
                out.append(("mos", dev, model, nodes[0], nodes[1], nodes[2], nodes[3]))
        elif full and model not in KIT_OTHER:
            raise InputError(f"{name} in {cell} calls {model}: neither a subcircuit of the netlist nor a known kit device")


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


def read_complex(path, names):
    """A complex wrdata file (wr_singlescale, wr_vecnames): frequencies (Hz) and, per name,
    the complex values; every name must head exactly two columns (real, imaginary)."""
    lines = [l for l in read_text(path).split("\n") if l.strip()]
    if len(lines) < 2:
        raise InputError(f"{path}: no data rows")
    head = lines[0].split()
    cols = {}
    for n in names:
        idx = [i for i, h in enumerate(head) if h == n]
        if len(idx) != 2 or idx[1] != idx[0] + 1:
            raise InputError(f"{path}: vector {n} does not head two adjacent columns")
        cols[n] = idx[0]
    freqs, vals = [], {n: [] for n in names}
    for k, l in enumerate(lines[1:], 2):
        f = l.split()
        if len(f) != len(head):
            raise InputError(f"{path}:{k}: {len(f)} fields, header has {len(head)}")
        freqs.append(number(f[0], f"{path}:{k} frequency"))
        for n, i in cols.items():
            vals[n].append(complex(number(f[i], f"{path}:{k} {n}"), number(f[i + 1], f"{path}:{k} {n}")))
    return freqs, vals


def check_freqs(path, got, freqs):
    want = [float(f) * 1e9 for f in freqs]
    if len(got) != len(want) or any(abs(a - b) > 1e-6 * b for a, b in zip(got, want)):
        raise InputError(f"{path}: frequencies {got} Hz, expected {freqs} GHz")


def log_by_setting(path):
    """A run's ngspice log split at the deck's 'SETTING <name>' echo lines: name -> text."""
    out, cur = {}, None
    for line in read_text(path).split("\n"):
        m = re.match(r"SETTING (\S+)", line)
        if m:
            if m.group(1) in out:
                raise InputError(f"{path}: setting {m.group(1)} twice")
            cur = m.group(1)
            out[cur] = []
            continue
        if cur is not None:
            out[cur].append(line)
    return {k: "\n".join(v) for k, v in out.items()}


def soa_flagged(text):
    """HBTs that the kit model's own SOA check names in a stretch of ngspice's log
    (lines 'Instance: q.x... Model: ... has exceeded Vce_max=1.6'), each once."""
    names = set()
    for line in text.split("\n"):
        m = re.match(r"Instance:\s+(\S+)\s.*\bexceeded\b", line)
        if m:
            names.add(m.group(1))
    return len(names)

