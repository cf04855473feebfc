#!/usr/bin/env bash
# Installs or checks what the build, the tests and the benches use.
set -euo pipefail

missing=()
need() { command -v "$1" >/dev/null 2>&1 || missing+=("$1"); }

# Debian packages for anything absent; the simulators normally come with the machine
for tool in make patch diff; do need "$tool"; done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq && apt-get install -y -qq make patch diffutils
    missing=()
fi
for tool in ngspice iverilog vvp magic klayout; do need "$tool"; done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq && apt-get install -y -qq ngspice iverilog magic klayout
    missing=()
fi

# Python with NumPy for the measurement scripts
if ! python3 -c 'import numpy' 2>/dev/null; then
    python3 -m pip install --quiet numpy
fi

# KLayout's Python module for the layout script
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null || missing+=("the klayout Python module")

# Tools that no package provides
need signoff
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || missing+=("sky130A under PDK_ROOT")
[ -f /usr/local/lib/ngspice/ivlng.so ] || [ -f /usr/lib/x86_64-linux-gnu/ngspice/ivlng.so ] || missing+=("ngspice ivlng.so for d_cosim")
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: missing ${missing[*]}" >&2
    exit 1
fi
echo "setup: ngspice $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -n 1), $(iverilog -V 2>/dev/null | head -n 1), $(python3 -c 'import numpy; print("numpy", numpy.__version__)')"
