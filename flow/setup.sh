#!/bin/bash
# setup.sh: the two Python venvs the flow uses, inside build/ (never committed).
#   venv-xcheck: numpy and scikit-rf for the independent cross-check (python3, 3.11)
#   venv-kpex:   klayout-pex for parasitic extraction (needs Python 3.12; the
#                image's pyenv has one)
# Versions are pinned to the ones the flow was run with.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
# klayout-pex needs Python 3.12: the first of PY312, python3.12 on PATH and the
# image's pyenv versions that really runs as 3.12 (a pyenv shim on PATH may not)
py312=""
for cand in ${PY312:-} $(command -v python3.12 2>/dev/null) /root/.pyenv/versions/3.12*/bin/python; do
    if [ -x "$cand" ] && "$cand" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null; then
        py312=$cand; break
    fi
done
PY312=$py312
if [ ! -x build/venv-xcheck/bin/python ] || ! build/venv-xcheck/bin/python -c 'import numpy, skrf' 2>/dev/null; then
    rm -rf build/venv-xcheck
    python3 -m venv build/venv-xcheck
    build/venv-xcheck/bin/pip install -q 'numpy==2.4.6' 'scikit-rf==2.2.0'
fi
if [ ! -x build/venv-kpex/bin/kpex ]; then
    [ -n "$PY312" ] && [ -x "$PY312" ] || { echo "ERROR: no Python 3.12 for klayout-pex (set PY312)" >&2; exit 1; }
    rm -rf build/venv-kpex
    "$PY312" -m venv build/venv-kpex
    build/venv-kpex/bin/pip install -q 'klayout-pex==0.6.12'
fi
build/venv-xcheck/bin/python -c 'import numpy, skrf; print("venv-xcheck: numpy", numpy.__version__, "scikit-rf", skrf.__version__)'
build/venv-kpex/bin/kpex --version 2>/dev/null | head -1 || { echo "ERROR: kpex does not run" >&2; exit 1; }
