#!/usr/bin/env bash
# Install klayout-pex (kpex) into build/venv-kpex, a venv of Debian's /usr/bin/python3.
# kpex brings its own `klayout` Python module; its LVS step runs the system `klayout` binary.
# Idempotent: an existing venv whose kpex runs is kept.
set -euo pipefail
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
VENV="${KPEX_VENV:-$ROOT/build/venv-kpex}"
PY=/usr/bin/python3
if [ -x "$VENV/bin/kpex" ] && "$VENV/bin/kpex" --version >/dev/null 2>&1; then
    echo "kpex: $("$VENV/bin/kpex" --version 2>&1 | tail -n 1) in $VENV"
    exit 0
fi
if ! "$PY" -c 'import venv, ensurepip' >/dev/null 2>&1; then
    # Debian splits venv/ensurepip into pythonX.Y-venv.
    ver="$("$PY" -c 'import sys; print(f"{sys.version_info[0]}.{sys.version_info[1]}")')"
    apt-get update -qq && apt-get install -y -qq "python${ver}-venv"
fi
rm -rf "$VENV"
mkdir -p "$(dirname "$VENV")"
"$PY" -m venv "$VENV"
"$VENV/bin/pip" install --quiet --disable-pip-version-check klayout-pex
"$VENV/bin/kpex" --version >/dev/null 2>&1 || { echo "FAIL install_kpex: kpex does not run" >&2; exit 1; }
echo "kpex: $("$VENV/bin/kpex" --version 2>&1 | tail -n 1) in $VENV"
