"""Readers shared by the cross-check scripts (xcheck.py, figures.py): the project's
tab-separated tables and numbers, with every unreadable input an InputError."""

import math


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
