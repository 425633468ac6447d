#!/usr/bin/env bash
# ----------------------------------------------------------------------
# deps.sh
# Installs the Debian packages of missing tools
# ----------------------------------------------------------------------
set -euo pipefail

declare -A package=(
    [magic]=magic
    [netgen]=netgen-lvs
    [ngspice]=ngspice
    [klayout]=klayout
    [tclsh]=tcl
    [patch]=patch
)

missing=()
for tool in "${!package[@]}"; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("${package[$tool]}")
done
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || missing+=(tcl)

if [ ${#missing[@]} -gt 0 ]; then
    echo "deps: installing ${missing[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# the GDS fix-up imports klayout.db, which Debian does not serve
python=${PYTHON_EXE:-python3}
if ! "$python" -c 'import klayout.db' >/dev/null 2>&1; then
    echo "deps: installing the klayout Python module"
    "$python" -m pip install --quiet klayout
fi
