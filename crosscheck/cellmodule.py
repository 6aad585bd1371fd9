"""The cell's own cross-check module: crosscheck/cells/<design>.py, loaded by name."""

import importlib.util
from pathlib import Path

from tables import InputError

CELLS = Path(__file__).resolve().parent / "cells"


def cell_module(design):
    path = CELLS / f"{design}.py"
    if not path.is_file():
        raise InputError(f"no cross-check module for {design}: {path}")
    spec = importlib.util.spec_from_file_location(f"cell_{design}", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except Exception as err:  # a broken module is an input error of the cross-check, never a pass
        raise InputError(f"{path}: {type(err).__name__}: {err}") from err
    for name in ("crosscheck_run", "load_run", "figure", "expected", "bench_of", "SIM_ROWS", "FREQ_ROWS", "TOL",
                 "PHASE_ROWS"):
        if not hasattr(mod, name):
            raise InputError(f"{path} defines no {name}")
    return mod
