#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

install_apt() {
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: install the Debian package $1 (needs root)" >&2
        exit 1
    fi
    if [ -z "${apt_updated:-}" ]; then
        apt-get update -q
        apt_updated=1
    fi
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "$1"
}

# add packages where missing
if ! echo 'package require json' | tclsh >/dev/null 2>&1; then
    echo "setup: tcllib is missing, installing"
    install_apt tcllib
fi
if ! python3 -c 'import tomllib' >/dev/null 2>&1; then
    echo "setup: python3 has no tomllib (Python 3.11 or later is needed)" >&2
    exit 1
fi
if ! python3 -c 'import numpy' >/dev/null 2>&1; then
    echo "setup: numpy is missing, installing"
    python3 -m pip install -q numpy
fi
if ! command -v patch >/dev/null 2>&1; then
    echo "setup: patch is missing, installing"
    install_apt patch
fi

# stop on a missing tool
missing=""
for tool in ngspice magic netgen klayout tclsh python3 patch signoff; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
    echo "setup: missing tools:$missing" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "setup: PDK_ROOT must hold sky130A" >&2
    exit 1
fi
echo "setup: tools present (ngspice magic netgen klayout tclsh python3 with numpy, patch, signoff, sky130A in $PDK_ROOT)"
