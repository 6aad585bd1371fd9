"""What the cross-check scripts (xcheck.py, figures.py) share: readers of the
project's tab-separated tables, of numbers and of Touchstone files, with every
unreadable input an InputError, and the angle wrap."""

import math

import numpy as np
import skrf


class InputError(Exception):
    """An input is missing or cannot be read: the cross-check cannot be made."""


def read_text(path):
    if not path.is_file():
        raise InputError(f"missing file: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise InputError(f"unreadable file {path}: {err}") from err
    if not text.strip():
        raise InputError(f"empty file: {path}")
    return text


def read_tsv(path, header=None):
    rows, head = [], None
    for n, line in enumerate(read_text(path).split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if head is None:
            head = fields
            if header is not None and head != header:
                raise InputError(f"{path}: header {head} is not {header}")
            continue
        if len(fields) != len(head):
            raise InputError(f"{path}:{n}: {len(fields)} fields, header has {len(head)}")
        rows.append(dict(zip(head, fields)))
    if head is None:
        raise InputError(f"{path}: no header line")
    return rows


def number(text, where):
    try:
        v = float(text)
    except ValueError as err:
        raise InputError(f"{where}: not a number: {text!r}") from err
    if not math.isfinite(v):
        raise InputError(f"{where}: not finite: {text!r}")
    return v


def wrap(deg, lo):
    """Angle into (lo, lo+360]."""
    x = math.fmod(deg - lo, 360.0)
    if x <= 0.0:
        x += 360.0
    return x + lo


def read_s21(path, freqs, z0):
    """S21 of a 2-port Touchstone file with reference z0 at the conditions'
    frequencies (labels in GHz), as an array; anything else is an InputError."""
    if not path.is_file():
        raise InputError(f"missing Touchstone file: {path}")
    try:
        ntwk = skrf.Network(str(path))
    except Exception as err:  # scikit-rf raises many kinds on a malformed file
        raise InputError(f"unreadable Touchstone file {path}: {type(err).__name__}: {err}") from err
    if ntwk.nports != 2:
        raise InputError(f"{path}: {ntwk.nports} ports, expected 2")
    if not np.allclose(ntwk.z0, z0, rtol=0, atol=1e-9):
        raise InputError(f"{path}: reference impedance {np.unique(ntwk.z0)} ohm, expected {z0}")
    want = np.array([float(f) * 1e9 for f in freqs])
    if ntwk.f.shape != want.shape or np.any(np.abs(ntwk.f - want) > 1e-6 * want):
        raise InputError(f"{path}: frequencies {ntwk.f} Hz, expected {freqs} GHz")
    s21 = ntwk.s[:, 1, 0]
    if not np.all(np.isfinite(s21)) or np.any(s21 == 0):
        raise InputError(f"{path}: S21 not finite or zero")
    return s21


class Tally:
    """The compared points of one cross-check run: measurement lines (<what>_xcheck, the numpy
    value; <what>_diff, numpy minus Tcl, folded into (-180, 180] for an angle), the count, and a
    message for each difference beyond its tolerance. digits: the messages' precision."""

    def __init__(self, digits):
        self.lines, self.msgs, self.compared, self.digits = [], [], 0, digits

    def compare(self, tag, what, mine, tcl, tol, circular):
        self.compared += 1
        d = wrap(mine - tcl, -180.0) if circular else mine - tcl
        self.lines.append(list(tag) + [f"{what}_xcheck", f"{mine:.6f}"])
        self.lines.append(list(tag) + [f"{what}_diff", f"{d:.6f}"])
        if abs(d) > tol:
            p = self.digits
            self.msgs.append(f"{' '.join(tag)} {what}: numpy {mine:.{p}f}, Tcl {tcl:.{p}f}, differ by {d:.{p}f} (> {tol})")
